# Loop gain 1.1 at the widest SRO span

With the typical parameters (SRO fL 0.1175 fs, fH 0.3733 fs, 0.296 Ts of loop delay) and g set to 1.1 by Kcco, the
model gives 18.8 dB SNDR at -3 dBFS with 409 lost PFD edges (model, typical). A code step moves the CCO phase
difference by g / (10 (fH − fL) Ts) cycle in one clock, 0.43 cycle here, so the SRO quantisation ripple alone carries
the phase past the PFD range of 0.97 cycle.

A wider SRO span divides that step, and with Kcco scaled to hold g it also lowers the PFD duty at full scale. The SRO
tables were set to the widest span that the sro_fl and sro_fh rows allow, 0.06 fs to 0.47 fs (4.1 states a clock, so
0.27 cycle a code step), with everything else as typical. At g = 1.1 the model gives 26.7 dB with 25 lost edges and a
widest PFD pulse of 1.19 cycle (model, typical delays). The gain over typical is 7.9 dB, and the row is still missed
by a wide margin.

Parameter file tests/cases/model/typical-sro-span-wide.params, run with

    python3 -m matcid.model tests/cases/model/typical-sro-span-wide.params --out build/model/sndr-gain-high/sro-span-wide

(sndr_g110_db and lost_edges_g110). With `--loop-gain 1.1` the same figures come out as sndr_db and lost_edges,
together with widest_pfd_cycles.
