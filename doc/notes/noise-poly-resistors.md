# Poly resistors left out of the noise row

The noise measurement summed only the MOS devices of the tails and the DAC (instances ending in nsg13_lv_pmos).
Once the tail and DAC sources were degenerated with rppd resistors, their noise, reported by .noise under the
resistor's inner device nr1, fell outside the sum. On the schematic with degenerated sources (bench `noise`,
slow_hot) the MOS devices alone gave 4.22 pA/rtHz against 5.04 pA/rtHz with the resistors, which add 2.02
(tails) and 1.88 (DAC) pA/rtHz.

noise_post now takes the kit's resistors as well as its MOS devices, groups every device of the CCO pair by its
instance prefix (XMT, XMC and XRT tails, XMS and XRS sinks, XMI input cascodes, XMR ring) and fails on a device
that no group takes.
