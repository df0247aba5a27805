# Changes from the 65 nm original

MATCID follows the two-ring VCO delta-sigma loop of A. Jayaraj, M. Danesh, S. T. Chandrasekaran and A. Sanyal,
"Highly Digital Second-Order ΔΣ VCO ADC", IEEE Transactions on Circuits and Systems I, 2019. The loop model of its
Section II-A and the delay analysis of Section II-B carry over unchanged. The circuit of Section III was changed
as follows, for the photodiode input, the SG13G2 devices at 1.2 V and a 2 MHz band.

| Item | Original (Section III and IV) | MATCID | Reason |
|---|---|---|---|
| Input | voltage through off-chip 1 kOhm resistors into the CCO nodes | photodiode current into the source of an NMOS common-gate cascode, 30 uA standing current | no TIA, and the 5 pF photodiode kept outside the loop (design review R3) |
| Rings | 17-stage pseudo-differential CCOs and SROs | 5-stage single-ended current-starved rings | 10 states a period fix the DAC at 5 units a side, so that the loop gain and quantiser match the specification |
| CCO centre | 260 MHz at fs = 205 MHz | 200 MHz at fs = 160 MHz, both 1.25 fs | the same ratio, which keeps the PFM tones away from the band (Section II-C) |
| SRO | a 17-stage pseudo-differential current-starved ring like the CCO, centred at 180 MHz | every stage has its own starving pair for fL and a switched pair for fH − fL, 20 and 60 MHz | a shared starved node slews and makes the SRO follow a span of frequencies (design review R4) |
| DAC | NMOS cascode units that draw current from the CCO nodes | PMOS cascode units that steer 8 uA to either ring node | steering keeps 40 uA in each node at every code, so the CCO centre does not move with the signal, and the tails need not replace the DAC current (Section IV) |
| Tails | PMOS current sources | PMOS cascode sources, l = 3 um, 45 uA, with 50 mV of rppd degeneration | noise and matching within the headroom left at 1.08 V (cco-tail-noise.md) |
| Ring taps | read directly by the PFD | ratioed level restorer from the 0.5 V ring swing to vddd | the starved ring swings only to its ring node |
| Excess loop delay | up to one period absorbed by the loop parameters | the same, with g = 0.70 at typical and a whole-loop delay planned at 0.3 Ts (about 0.5 Ts in the first cut) | no compensation DAC, as in Section II-B |

## Junction areas

The schematics give no as, ad, ps or pd. The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute them from
w, ng and the kit's diffusion lengths (0.34 um at an end, 0.38 um between fingers) whenever as is zero, and a
value given by hand would switch that off and lose the finger correction. For example, the 1.5 um input inverter
of xor2 is simulated with as = ad = 0.51 pm² and ps = pd = 3.68 um (ngspice operating point, typical). The
extracted layout will carry its own values.

## Against the plan

The modulator meets every transistor row of the specification at the five corners with the drawn core extracted
(`signoff run signoff/matcid.toml`). The numbers of the plan that are not limits stand as follows.

| Plan number | Now | Run |
|---|---|---|
| Whole-loop delay at most 0.3 Ts | 0.296, 0.340 and 0.265 Ts at typical, slow_cold and fast_hot | bench delay, schematic |
| Widest PFD pulse after a ±90% step at most 0.8 cycle | 0.78 to 0.86 at slow_cold over eight step instants, 0.68 to 0.80 at typical over four instants of each sign, 0.85 at slow_hot and 0.83 at fast_hot, no slip in any run | make steps and bench loop, extracted core |
| g from 0.55 to 0.75 at every corner | 0.540 at slow_hot to 0.777 at fast_cold, 0.687 at typical | bench loopgain, extracted core |
| 3 sigma of offset plus the nominal code error within 2% FS | 0.38% FS sigma of offset, 1.14% FS at 3 sigma, plus 0.86% FS of code error at typical (+0.9), 2.004% FS in all | bench cco, extracted core, 24 samples; make mismatch ran two of four samples (0.16 to 1.03% FS), the other two found no operating point |
| SRO duty linearity 0.5% | 1.05, 2.11 and 0.97% at typical, slow_cold and fast_hot | bench sro_linearity, schematic |
| Loop run under 5 minutes at one corner | 11 to 14 minutes on one thread, with seven runs side by side | bench loop, all corners |

The slow corners hold the least slip margin. There the SRO span is smallest, so the mean PFD phase at +90% of full
scale is near 0.55 cycle, and the ripple takes the widest pulses to 0.86 cycle (make steps, no slip). Raising the SRO span by 20% lowered
the mean phase but raised the ripple by as much (loop-slow-corner-margin.md).

## Noise and offset

The tails, the DAC sources and every PMOS mirror on iref carry an rppd resistor in the source with 50 mV across
it. Per volt of headroom a resistor makes half the noise current of a MOS source, and it also suppresses the
source's threshold mismatch. The input cascode gate comes from a diode-connected NMOS under a replica of the input
cascode, so the input node sits one Vgs above ground and follows the ring node over process and temperature.
