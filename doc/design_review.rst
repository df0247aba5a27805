Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and worked only from the
specification and the plan. They worked concrete cases through it with arithmetic and small idealised loop
models, and ran no SPICE. Each finding below has the case that failed, its severity, what was changed and the run
that covers it. A second reading of the plan added cases S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a loop gain of 1.1 the code-step ripple alone spans about ±0.7 cycle of CCO phase, so every idealised
       −3 dBFS run slipped (22 to 41 dB SNDR) for DAC units of 8 to 20 uA, SRO spans up to 0.33 fs and zero delay.
     - serious
     - None in the circuit: the tri-state PFD and the SRO range are fixed by the specification. The row is kept
       and run as written, with the gain carried by Kcco alone, and the model prints its lost edges.
     - sndr_gain_high on the model, run as written: 15.7 to 21.3 dB over the corners, missed and pending.
       Three recorded attempts and the analysis are in doc/notes/sndr-gain-high*.md; the model meets the row only
       with the SRO span at its row limits and about 0.15 Ts of loop delay.
   * - R2
     - Counting CCO edges from the step misreads the PFD state at the step: DN asserted at the step followed by UP
       pulses reads as two slips, and a real P slip with UP asserted is missed.
     - serious
     - A slip is a rising edge of CCO P while UP is already asserted, or of CCO N while DN is.
     - tests/test_slips.py: DN asserted then UP pulses, its mirror, one real slip on each side, a garbled trace.
   * - R3
     - The input cascode's source pole C_pd/gm moves with the signal outside the loop. At 20 uA standing current
       and −3 dBFS, HD3 was −57 to −60 dBc for tones whose third harmonic lands in band.
     - serious
     - 30 uA standing current in each input cascode (18 uA sink). The model will carry the input stage's gm(I),
       and the SNDR tone sits at 596 kHz so that HD3 falls in band.
     - Input-stage HD3 bench (make hd3), and the model's input stage with gm(I) from the block benches: HD3 of
       the model at −3 dBFS is −75 dBc at typical and −70.5 dBc at fast_hot (bench model).
   * - R4
     - The loop-delay budget counted only sampler to DAC, and an SRO ring node at 10 to 20 uA settles in 1.9 to
       5.8 ns, so the SRO could not follow 5 ns UP pulses.
     - serious
     - Each SRO stage has its own starving devices, with a second switched set for fH − fL, so no shared node
       slews. The whole loop, CCO edge to DAC current, is held to 0.3 Ts.
     - SRO duty-linearity bench (make sro-linearity) and whole-loop delay bench (make delay). Both miss the
       plan in the first cut: the SRO duty linearity is 1.0 to 1.2% against 0.5%, and the whole loop takes about
       3 ns, 0.5 Ts, at typical (schematic). The loop still settles without slips at every corner.
   * - R5
     - Kcco and fH − fL both scale as 1/(C·V), so g moves with the square of the ring speed; a 13% faster ring
       gives g = 0.89, where ±90% steps slip in 13 to 47 of 400 idealised runs.
     - serious
     - Design target 0.55 to 0.75 at every corner. The loop-gain bench runs at all five corners.
     - loop_gain row (loopgain bench) and slips_corners row, and model slip counts over 400 step instants at
       each corner (make slips, doc/results/slips.md). g runs from 0.542 (slow_hot) to 0.770 (fast_cold), above
       the design target at fast_cold; no transistor step slips at any corner, and the model loses one edge in
       400 steps at each of three corners.
   * - R6
     - The plan's ring phase noise was below the limit of an ideal ring: at 55 uA and 0.55 V one ring gives
       3.5 pA/rtHz at 85 C, so the pair gives at least 4.9.
     - serious
     - The noise row carries tails and DAC as the specification defines it, and the noise bench also prints an
       ideal-ring estimate for the pair from the ring's own current, swing, frequency and gain.
     - noise bench (ring_1mhz), and sndr_ring_db of the model bench, an estimate that gates nothing: 58.0 to
       59.1 dB over the corners.
   * - R7
     - With the ports as named, more current on inp slows CCO P, DN pulses and cB rises, so d = cA − cB has the
       sign of positive feedback.
     - moderate
     - The sign chain is fixed: d = cB − cA, side A steers to ringn on da = 1, side B to ringp on db = 1.
     - Open-loop polarity bench (make polarity); tests/test_codes.py with signed codes.
   * - R8
     - The mean of 64 integer codes moves in steps of 0.625% FS, and its error is the change of CCO phase across
       the window, up to 1.25% FS at g = 0.45.
     - moderate
     - A DC-error budget; the agreement bench will correct each mean by the CCO phase change across its window.
     - tests/test_codes.py and tests/test_agreement.py (phase-corrected mean), and the agreement bench
       (make agreement), which runs outside the sign-off run for its CPU time.
   * - R9
     - At 90% of full scale the mean phase is 0.45 cycle and the ripple up to ±0.56, against a PFD range of
       0.97 cycle.
     - moderate
     - The DAC unit stays at 8 uA; the margin is held by the loop delay (R4) and the gain spread (R5).
     - slips_typical and slips_corners rows on transistors, met at every corner. The PFD holds to 0.95 cycle
       at every corner and to 0.97 at typical and the fast corners (bench pfd).
   * - S1
     - The XOR outputs change about 0.2 ns after clk at the fast corner, while the decimator's flip-flops see clk
       after their own clock tree, for example 0.35 ns. Some of the ten bits are then taken new and others old,
       and the count is wrong by several units. An input delay of 20% of the period would show ample hold slack.
     - serious
     - The decimator will capture da and db on the falling edge of clk, and its flow will constrain these inputs
       with the minimum and maximum clock-to-output delays measured on the transistor circuit at the fast and
       slow corners.
     - decimator_hold and decimator_setup rows (bench flow, 0.158 and 0.423 ns of slack); the input delays are
       0.2 to 0.563 ns, from the logic bench (clk_to_out_ps) at the locked and crossed corners.
   * - S2
     - After a step, an edge of CCO N that arrives while the PFD's reset is still active, after DN has already
       fallen, is ignored. DN is low at that edge, so a count of edges that meet their own output high misses the
       lost cycle.
     - moderate
     - A slip is also counted at every CCO edge that neither raises its own output nor resets the other within a
       set PFD delay (0.5 ns).
     - tests/test_slips.py (edge lost in the reset pulse, runt output with and without a reset); slips rows.

Review of the first cut
-----------------------

A reader who had no part in the first cut read its netlists, benches, measurements and the waveforms of a clean
sign-off run, and ran two short block simulations. Four faults were shown, and each is repaired as below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The noise bench drove its source from inp to inn, which moves Iin by two of its amperes, so the row read
       half the input-referred noise. The 3.20 pA/rtHz at slow_hot was 6.41, over the limit of 6.
     - serious
     - The source drives inp alone. The tails, the DAC sources and every mirror on iref are degenerated by rppd
       resistors with 50 mV across them, which halves the noise current per volt of headroom.
     - noise row, which prints the photodiode resistor's referred noise beside sqrt(4kT/R) and fails where they
       differ by more than 5%; tests/test_noise_post.py. The row reads 5.07 pA/rtHz at slow_hot on the extracted core.
   * - F2
     - The loop started both rings and both SROs in phase, so the step always met a small phase error. The
       whole-loop delay was 0.52 Ts at typical, and the widest PFD pulse after the +90% step reached 0.92 cycle at
       slow_cold.
     - serious
     - The loop bench starts the rings and SROs apart and prints the widest pulse (peak_phase_cycles). The ring
       restorer fires on the tap's fast falling edge, the SRO isolation buffer is faster, and the DAC switches
       are smaller, which takes the whole loop to 0.30, 0.34 and 0.27 Ts at typical, slow_cold and fast_hot.
     - make steps (eight step instants at slow_cold, four at typical, each sign), make delay, the slips rows.
       make steps on the extracted core: no slip at any of the 16 instants, code error at most 1.27% FS at
       slow_cold and 1.49% FS at typical. The widest pulse reaches 0.78 to 0.86 cycle at slow_cold and 0.68 to
       0.80 at typical, so the 0.8 target is missed at six slow_cold instants and one typical instant
       (doc/results/steps.md). In the sign-off run it is 0.85 at slow_hot and 0.83 at fast_hot.
   * - F3
     - The pair's mismatch is an untrimmed offset. 0.35% sigma is 0.62% FS sigma of offset, and one sample moved
       the typical −90% run from 1.15% to about 2.4% FS of error.
     - serious
     - Per-group mismatch runs showed the 1 um wide tail resistors, then the rings' 0.3 um devices, as the
       largest parts. The tail resistors are 4u/16u and the sinks 48u/8u. The rings were left, because longer
       ring devices would slow the ring node (cco-mismatch-groups.md).
     - the cco bench prints each sample's offset (offset_pct_fs); make mismatch runs the loop on four
       fixed-seed samples. The extracted core gives 0.21% sigma of pair mismatch and 0.38% FS sigma of
       offset over 24 samples at typical (sign-off run), so 3 sigma plus the typical code error of 0.86% FS
       at +0.9 comes to 2.004% FS, just over the target. make mismatch (extracted core): samples 2 and 4 ran at both steps
       with no slip and 0.16 to 1.03% FS of code error, samples 1 and 3 found no operating point
       (loop-mismatch-operating-point.md).
   * - F4
     - vbs was a diode's Vgs plus the drop of a 60 kOhm rhigh resistor, so the input node moved from 0.21 to
       0.42 V over the corners, and at ff with wcs passives, −40 C and 1.32 V the input cascode had about 0.08 V
       across it.
     - serious
     - vbs comes from a diode-connected NMOS under the replica of the input cascode, so the input node sits one
       Vgs above ground and follows the ring node over process and temperature. The decks run at the default
       reltol.
     - make headroom and make crossed: sink, input cascode and tail cascode keep at least 59 mV above
       saturation at the five corners and at every crossing (bench headroom, schematic).

Review of the model, the decimator and the drawn core
-----------------------------------------------------

Readers who had no part in the work read the model and its block benches, the decimator with its testbenches and
flow script, and the netlists, benches and layout script, with the waveforms of a clean sign-off run. They ran the
model, the decimator's testbenches and mutants of both, and one transistor tone run. Ten faults were shown. Rows
still open are listed in signoff/pending under their number.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model switched each SRO between two rates on a straight line, while a transistor tone run gave 14 dB
       less in-band SNDR than the model. A seeded SRO state error of 0.05 state rms in the model takes SNDR to
       56.4 dB.
     - serious
     - The model bench measures each SRO's frequency against duty in the loop's chain at the PFD rate, A and B
       apart, and the state error of the transistor SROs under the model's own pulse trains, which the model
       carries (model/README.md). The error was 0.041 and 0.043 state rms at typical and lay in the long fH − fL
       starving devices, whose channels trade charge with the ring node while the switch is open. They are now
       0.17u/0.3u and 0.15u/0.5u (doc/notes/sro-short-fh-starve.md). The transistor tone record is split by
       block: the SRO on the model's trains, the DAC into free and held ring nodes (tone-dac-split.md), the pulling
       of the pair, and the integration (tone-integration.md).
     - bench model (sro_error_rms, sndr_db with the error and sndr_without_sro_error_db without it) at every
       corner of the sign-off; make tone-integration; make dac-codes. make tone, which writes doc/results/tone.md,
       stopped at iref after 2000 clocks (tone-stall-iref.md). Open while the SNDR rows miss and no tone record
       stands.
   * - M2
     - The model-against-transistor row ran outside the sign-off to save time.
     - serious
     - Open.
     - signoff/pending M2 and matcid:spec:model_agreement.
   * - M3
     - The loopgain, model and agreement benches share one store of block runs, and a stalled deck is
       remembered.
     - serious
     - Open.
     - signoff/pending M3.
   * - M4
     - The decimator testbench read every negative code as 0, and no stimulus wrapped the first integrator.
     - serious
     - Open.
     - signoff/pending M4.
   * - M5
     - The cco bench read a frequency still settling at slow_cold.
     - serious
     - See the row of signoff/pending while open.
     - signoff/pending M5.
   * - M6
     - The two CCOs pull each other through the shared bias lines, and no bench on the real bias looked.
     - moderate
     - See the row of signoff/pending while open.
     - signoff/pending M6.
   * - M7
     - Current sources at 1.08 V had 7 to 31 mV of margin, and the DAC cascode was below saturation.
     - serious
     - Open.
     - signoff/pending M7.
   * - M8
     - The loop started from .ic, and two of four mismatch samples found no operating point.
     - moderate
     - Open.
     - signoff/pending M8.
   * - M9
     - Over 400 step instants at ±0.9 the model lost a PFD edge at three corners.
     - moderate
     - Three changes were tried at the slow corners, where the SRO span is 15 to 16% below typical and the loop
       delay longest: fL raised by 15%, a faster PFD reset and the SRO switched current raised by 20%. None was
       kept (doc/notes/slips-slow-corners.md, slip-margin-model-study.md). The shorter fH − fL starving devices
       of M1 cut the SRO's falling switch delay from 464 to 91 ps at typical.
     - bench model (lost_edges_steps, widest_pfd_cycles_steps) at every corner: 1, 9 and 19 lost edges at
       typical, slow_hot and slow_cold in the sign-off run; make slips (doc/results/slips.md). Open.
   * - M10
     - The g = 1.1 attempts and the decimator's stimulus ran on a typed-in parameter file.
     - minor
     - Open.
     - signoff/pending M10.
