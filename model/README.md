# Modulator model

matcid_model.sv is a real-number model of the loop, built with Verilator (`verilator --binary`, without
-march=native) and run from `python3 -m matcid.model`. Time advances in fixed steps of Ts/64. Within a step the
currents are constant, except that a DAC change splits the step at its own instant, so ring and PFD edges are
placed exactly rather than on the step grid.

## State and update equations

| State | Update |
|---|---|
| cascode currents cP, cN (A) | cX += (iX − cX)(1 − exp(−h gm(cX)/cpd)), with iP = icm + Iin/2, iN = icm − Iin/2 and Iin the input plus the noise sequence |
| ring phases φP, φN (cycles) | φX += fX(IX) h, with IP = IDAC − T(cP), IN = −IDAC − T(cN), T(c) the integral of input_gain from icm to c, and fX the frequency table |
| PFD outputs UP, DN | a rising edge of ring P (N) asserts UP (DN); both asserted start a reset that clears them pfd_reset later |
| SRO states sA, sB (states) | sA += 10 fA h, with fA = fH while the delayed UP is asserted, else fL (B with DN), plus the duty correction of each pulse and the state error of each clock (below) |
| DAC current IDAC (A, into node P) | from clock k + delay_clk_dac: Σ a_i (1 − da_i) + Σ b_i db_i − ½ Σ (a_i + b_i) |

A ring edge falls where its phase crosses a whole cycle, found by linear interpolation inside the piece. A PFD
input edge is lost, and counted, when its own output is already asserted or when it arrives within the blanking
time after a reset starts, which is the longer of pfd_reset and (1 − pfd_range) periods of the leading ring. UP
and DN reach the SROs delay_cco_sro after the edges that move them. The widest PFD pulse is the phase that the
leading ring advances between its own edge and the lagging ring's edge.

At every clock edge each SRO state is truncated to a whole state n, and stage j of the ring reads
⌊((n mod 10) + 4 − j)/5⌋ mod 2. The XOR of these five bits with those of the previous clock gives da (SRO A) and
db (SRO B), cA and cB are their counts and the code is d = cB − cA.

Each SRO has its own table of mean frequency f(D) against the duty D of its sw, measured at the PFD's own rate.
Its ends give the two rates, fL = f(0) and fH = f(1), and the rest of the table is the excess
x(D) = f(D) − fL − (fH − fL) D. The model takes x(D) at the table's inner duties from the least-squares quadratic
through them, and zero at the ends, because each inner point scatters by about 1% of fH − fL with the SRO's own state
error, which the model draws apart (doc/notes/sro-duty-locking.md). A pulse that ends at time t_k adds

    Δs = 10 x(D_k) T_k,   T_k = t_k − t_k−1,   D_k = w_k / T_k,

where t_k−1 is the end of the previous pulse and w_k the pulse's own width, both after the switching delay. A train
of constant duty D then advances 10 fL T + 10 (fH − fL) w + 10 x(D) T = 10 f(D) T states a period, which is the
table, and the correction falls where the pulse ends, near the edge that the measured excess comes from. x(D) is
interpolated linearly in D.

On top of this, each SRO carries the state error that its transistors show under the loop's own pulse trains
(matcid/sro_error.py). At every clock edge, before the sample, the state of each SRO gains E(D, θ) + r n, where D is
the share of the clock just ended for which the SRO ran at fH, θ is the state at the clock's first rising sw (or
at the clock's start if none) modulo two states, E is the cell of the error table that holds D and θ, r is the
residual rms of that SRO and n a seeded unit Gaussian draw (seed 52411, the same for every run). E and r come from
the model bench (below). DAC to ring node is a pure delay.

## Parameters and noise

The parameter file of a corner is read by matcid/model_params.py, which lists its keys and refuses an unknown or
missing key, a value that is not a number and tables of unequal length or coverage. The loader writes the
model's own flat file (a name, a count and the values of every block, in the order that the model reads them).
Kcco is scaled at run time (+kcco_scale) to set the loop gain, which matcid/model_params.py computes as
Kcco · 2 Iu · 10 (fH − fL) · Ts² from the slopes of the tables.

The input noise is a Gaussian sequence at 8 fs with a fixed seed, shaped in frequency to noise_density
(interpolated on log axes and held flat past the ends of the table). For sndr_ring_db the density is the root sum
square of noise_density and ring_noise_density, so that figure is an estimate.

## Runs

| Command | Figures |
|---|---|
| `python3 -m matcid.model FILE` | sndr_db at the file's g, sndr_g045_db and sndr_g110_db with Kcco scaled, sndr_ring_db, lost_edges beside each, and sro_model_error_rms, the standard deviation of the states that the model adds to an SRO in a clock beyond the two-rate SRO |
| `python3 -m matcid.model FILE --mode dc` | mean code over clocks 32 to 95 at DC inputs of −0.9 to +0.9 FS, plain and corrected by the CCO phase change (phase_corrected_mean in matcid/codes.py) |
| `python3 -m matcid.model FILE --mode steps` | lost edges and widest PFD pulse after 400 steps from 0 to ±0.9 FS and back, held 40 clocks each |
| `python3 -m matcid.model FILE --mode codes [--clocks N]` | the da and db bits of every clock (bits.txt) for a −3 dBFS tone at bin 61 on a DC part of 0.1 FS, which the decimator testbench reads |

Each SNDR run settles for 512 clocks and then takes 16384 codes into matcid/sndr.py, with a −3 dBFS tone at
bin 61. Step j lands at clock 64 + 40 j plus the fraction of a clock given by j times the golden ratio, so
the steps meet the rings and SROs at spread phases. `--loop-gain` sets g for every run of a mode. The run folder
(build/model/CORNER) keeps the flat file, the noise sequences and the output of each run, one line per clock:
clock, d, da, db, lost edges, widest PFD pulse, phase of ring N less ring P at the clock's DAC change, and the
noiseless input in uA.

## Model bench

`python3 -m matcid.model_bench` is the command bench `model` of signoff/matcid.toml. It runs the block decks of
model/blocks/ at its corner through matcid/blocks.py and writes CORNER.blocks, runs the SRO pair on transistors
under the model's own pulse trains, writes CORNER.params with the SRO error added, and then runs the model for
the rows. Nothing is taken from an earlier run, apart from the store of block runs that matcid/blocks.py keeps.

The duty deck (sro.sp, with sro_chain.sp) holds both SROs as spice/matcid.spice connects them: one bias cell, sw
driven through a copy of the PFD's output inverter with the gates that the PFD hangs on its output, 10 fF of wire
on UP and DN, and spice/sampler_bank.spice on the taps, clocked through the clock buffer. It runs after the cco
deck, because its pulse period is the mean period of the two rings at zero input, which is the loop's own PFD rate.

| Segment | SRO A duty | SRO B duty | Length, window (PFD periods) |
|---|---|---|---|
| settling, fL of A, fH of B | 0 | 1 | 14, 9 |
| step, fH of A, fL of B | 1 | 0 | 10, 9 |
| inner duties, seven segments | 0.04, 0.2, 0.35, 0.5, 0.65, 0.8, 0.96 | the same, in reverse order | 7, 6 each |

The pulses of a period end together at the period's end, as the PFD's reset ends them. At the inner duties each
period is drawn from a seeded spread of ±30% about the PFD period, whole periods to a window, so that the ring does
not lock to the train (doc/notes/sro-duty-locking.md). Each SRO's state is
counted at its tap crossings, which must follow the ring's own order (ring_states in matcid/blocks.py). fL and fH
come from the slope of the state in the static windows. An inner duty's mean frequency is that of the ideal
two-rate SRO on the measured sw, plus the slope of the ring's state less the ideal's, which leaves out the ripple
of the pulses. The step between the first two segments gives a switching delay for each edge, from the lines
through the state before and after it.

The model on the duty tables alone then runs the −3 dBFS tone and writes the instants at which its SROs switch
(+edges). The trains deck (sro_trains.sp) replays 90 clocks of them, centred on the tone's first rising zero
crossing after the settling clocks and after 4 clocks of its own settling, with each edge placed one step delay
ahead of the model's switching instant. It samples the taps with the clock buffer and sampler bank at the model's
clock edges. matcid/sro_error.py compares each clock's state advance, read at the clock buffer's rising edges from
the tap crossings, with that of the model's SRO on the same sw. The switching delay that leaves the least error
replaces the step's in delay_cco_sro. The error that the duty corrections leave goes into the table, and the table
is shared by both SROs, which are the same cell on the same bias.

| Figure | Meaning |
|---|---|
| sro_nonlinearity_pct | the worst departure of either SRO's duty table from the line through its ends, % of fH − fL |
| sro_model_nonlinearity_pct | the same for the quadratic through the inner departures, which the model applies |
| sro_a_error_rms, sro_b_error_rms, sro_error_rms | standard deviation over the 90 clocks of the state advance less that of the ideal two-rate SRO (the table's fL and fH, the trains' delay), states, and the larger of the two |
| sro_a_unexplained_rms, sro_b_unexplained_rms | the same, less the duty corrections |
| sro_table_rms | standard deviation of the table's cells over the clocks |
| sro_a_residual_rms, sro_b_residual_rms | rms of what the table leaves, each clock against its cell's mean without that clock |
| sro_a_residual_factor, sro_b_residual_factor | the residual's power near zero frequency against white draws of its rms, 1 + 2 (r1 + r2) from its correlations at lags one and two, held at 1 or more; the seeded draws have the residual rms times its square root |
| sro_switch_step_s, sro_switch_trains_s | switching delay from the static step and from the trains, the second in the model |
| sro_model_error_rms | the larger standard deviation of the states that the model adds to an SRO in a clock, for comparison with sro_error_rms |
| sndr_without_sro_error_db | the tone at the same parameters with the table and the draws switched off |

A cell of the table is the mean of its clocks, pulled toward the mean of all clocks with the weight of four
clocks, because a thin cell would otherwise carry its clocks' noise as if it were the SRO's. The draws are white,
and the band is the lowest 1/80 of the range up to fs / 2, so their rms is raised until their power near zero
frequency is that of the residual, which keeps the model's in-band error from falling below the transistors'.
