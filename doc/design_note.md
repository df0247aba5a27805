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
| Tails | PMOS current sources | PMOS cascode sources, l = 3 um, 45 uA | flicker noise and matching, with the saturation voltage held near 0.2 V for the 1.08 V corner |
| Ring taps | read directly by the PFD | ratioed level restorer from the 0.5 V ring swing to vddd | the starved ring swings only to its ring node |
| Excess loop delay | up to one period absorbed by the loop parameters | the same, with g = 0.70 at typical and a whole-loop delay planned at 0.3 Ts (about 0.5 Ts in the first cut) | no compensation DAC, as in Section II-B |

## Junction areas

The schematics give no as, ad, ps or pd. The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute them from
w, ng and the kit's diffusion lengths (0.34 um at an end, 0.38 um between fingers) whenever as is zero, and a
value given by hand would switch that off and lose the finger correction. For example, the 1.5 um input inverter
of xor2 is simulated with as = ad = 0.51 pm² and ps = pd = 3.68 um (ngspice operating point, typical). The
extracted layout will carry its own values.

## First cut against the plan

The first cut meets every transistor row of the specification at the five corners (`signoff run
signoff/matcid.toml`, schematic). It misses four numbers of the plan, none of them a limit.

| Plan number | First cut | Run |
|---|---|---|
| Whole-loop delay at most 0.3 Ts | about 3 ns, 0.5 Ts: restorer 0.54 ns, PFD 0.1 ns, SRO switch 0.4 ns, SRO buffer 0.9 ns, clock to da 0.33 ns, DAC to CCO 0.95 ns | benches delay, sro_linearity and logic, typical |
| SRO duty linearity 0.5% | 1.0 to 1.2% | bench sro_linearity, typical, slow_cold, fast_hot |
| g from 0.55 to 0.75 at every corner | 0.552 to 0.797, above the target at fast_cold | bench loopgain, five corners |
| Loop run under 5 minutes at one corner | 11 minutes at typical on one thread | bench loop, typical |

The loop delay is the largest gap. The SRO isolation buffer and the DAC-to-CCO lag are each about 1 ns and are the
first places to take it from. The loop run time is set by the number of devices and by the reltol that the bias
resistor needs (bias-resistor-timestep.md).
