# The bus block's timing at ss

Made by `python -m nimbleswing.blocktiming --report runs/block` at 2f3b2d9.

OpenSTA with the arnoldi delay calculator read sg13g2_stdcell_slow_1p08V_125C.lib from the kit and lib/lowswing_ss.lib, the routed netlist, block/nimble_bus.sdc with the clock propagated, and the SPEF that OpenRCX writes from the routed block with the platform's rules.

The platform has one nominal OpenRCX rule file, so this corner's timing runs on nominal wiring and not on wcs resistors and wcs capacitors.

Every bit is a lowswing bit (VDDL and REF at 0.30 V); lowswing_clc has no bit in the block.

Clock period 20 ns. Worst setup slack 8.518 ns, worst hold slack -0.278 ns.

## Setup

Each bit's path from the launch flop's clock to the capture point, for each edge at the driver's input, in ns. The capture point is the kit flop's D behind an SSDLC receiver and the PDIFF receiver's own D.

| bit | pair | edge at driver input | launch clock | CLK to Q | to driver | driver | bus wire | receiver | to capture | arrival | capture clock | setup time | required | slack |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | SSDLC | rise | 0.252 | 0.317 | 0.000 | 6.149 | 1.183 | 3.360 | 0.000 | 11.261 | 20.244 | 0.455 | 19.789 | 8.527 |
| 0 | SSDLC | fall | 0.252 | 0.292 | 0.000 | 6.727 | 1.186 | 2.305 | 0.000 | 10.763 | 20.244 | 0.476 | 19.767 | 9.005 |
| 1 | SSDLC | rise | 0.252 | 0.317 | 0.000 | 6.153 | 1.183 | 3.365 | 0.000 | 11.271 | 20.244 | 0.455 | 19.788 | 8.518 |
| 1 | SSDLC | fall | 0.252 | 0.292 | 0.000 | 6.731 | 1.187 | 2.309 | 0.000 | 10.772 | 20.244 | 0.476 | 19.767 | 8.995 |
| 2 | SSDLC | rise | 0.252 | 0.317 | 0.000 | 6.278 | 0.947 | 3.284 | 0.000 | 11.079 | 20.244 | 0.449 | 19.794 | 8.715 |
| 2 | SSDLC | fall | 0.252 | 0.292 | 0.000 | 6.857 | 0.950 | 2.285 | 0.000 | 10.636 | 20.244 | 0.470 | 19.774 | 9.138 |
| 3 | SSDLC | rise | 0.252 | 0.317 | 0.000 | 4.234 | 0.687 | 2.755 | 0.000 | 8.245 | 20.244 | 0.413 | 19.830 | 11.585 |
| 3 | SSDLC | fall | 0.252 | 0.292 | 0.000 | 4.622 | 0.689 | 2.072 | 0.000 | 7.928 | 20.244 | 0.428 | 19.816 | 11.888 |
| 4 | PDIFF | rise | 0.252 | 0.319 | 0.001 | 0.413 | 0.577 | none | none | 1.561 | 20.243 | 1.031 | 19.212 | 17.651 |
| 4 | PDIFF | fall | 0.252 | 0.293 | 0.001 | 0.214 | 0.593 | none | none | 1.352 | 20.243 | 0.891 | 19.352 | 18.000 |
| 5 | PDIFF | rise | 0.252 | 0.319 | 0.001 | 0.473 | 0.965 | none | none | 2.009 | 20.243 | 1.723 | 18.520 | 16.511 |
| 5 | PDIFF | fall | 0.252 | 0.293 | 0.001 | 0.221 | 0.980 | none | none | 1.747 | 20.243 | 1.540 | 18.703 | 16.957 |
| 6 | PDIFF | rise | 0.252 | 0.324 | 0.001 | 0.474 | 0.980 | none | none | 2.031 | 20.243 | 1.742 | 18.501 | 16.471 |
| 6 | PDIFF | fall | 0.252 | 0.299 | 0.001 | 0.222 | 0.994 | none | none | 1.767 | 20.243 | 1.559 | 18.684 | 16.917 |
| 7 | PDIFF | rise | 0.252 | 0.328 | 0.001 | 0.605 | 0.784 | none | none | 1.970 | 20.243 | 1.520 | 18.723 | 16.753 |
| 7 | PDIFF | fall | 0.252 | 0.302 | 0.001 | 0.309 | 0.815 | none | none | 1.678 | 20.243 | 1.279 | 18.964 | 17.286 |

## Hold

The same paths at their shortest, in ns.

| bit | pair | edge at driver input | arrival | capture clock | hold time | required | slack |
|---|---|---|---|---|---|---|---|
| 0 | SSDLC | rise | 11.247 | 0.252 | -0.314 | -0.062 | 11.310 |
| 0 | SSDLC | fall | 10.734 | 0.252 | -0.300 | -0.048 | 10.782 |
| 1 | SSDLC | rise | 11.257 | 0.252 | -0.314 | -0.063 | 11.319 |
| 1 | SSDLC | fall | 10.743 | 0.252 | -0.300 | -0.048 | 10.791 |
| 2 | SSDLC | rise | 11.065 | 0.252 | -0.310 | -0.058 | 11.123 |
| 2 | SSDLC | fall | 10.608 | 0.252 | -0.295 | -0.043 | 10.651 |
| 3 | SSDLC | rise | 8.232 | 0.252 | -0.285 | -0.033 | 8.265 |
| 3 | SSDLC | fall | 7.901 | 0.252 | -0.263 | -0.011 | 7.913 |
| 4 | PDIFF | rise | 1.552 | 0.251 | 1.288 | 1.539 | 0.013 |
| 4 | PDIFF | fall | 1.343 | 0.251 | 1.116 | 1.367 | -0.024 |
| 5 | PDIFF | rise | 2.000 | 0.251 | 2.005 | 2.256 | -0.256 |
| 5 | PDIFF | fall | 1.738 | 0.251 | 1.765 | 2.016 | -0.278 |
| 6 | PDIFF | rise | 2.022 | 0.251 | 2.024 | 2.275 | -0.253 |
| 6 | PDIFF | fall | 1.759 | 0.251 | 1.784 | 2.035 | -0.276 |
| 7 | PDIFF | rise | 1.961 | 0.251 | 1.795 | 2.046 | -0.085 |
| 7 | PDIFF | fall | 1.669 | 0.251 | 1.504 | 1.755 | -0.086 |

## The bus wire

Load and slews of each bit's driver and receiver on the setup path (pF and ns).

| bit | edge at driver input | driver input slew | driver load | driver output slew | receiver input edge | receiver input slew |
|---|---|---|---|---|---|---|
| 0 | rise | 0.056 | 0.802 | 7.542 | rise | 7.841 |
| 0 | fall | 0.046 | 0.802 | 7.329 | fall | 7.637 |
| 1 | rise | 0.056 | 0.803 | 7.548 | rise | 7.847 |
| 1 | fall | 0.046 | 0.803 | 7.334 | fall | 7.642 |
| 2 | rise | 0.056 | 0.802 | 7.243 | rise | 7.438 |
| 2 | fall | 0.046 | 0.802 | 7.032 | fall | 7.234 |
| 3 | rise | 0.057 | 0.538 | 4.941 | rise | 5.097 |
| 3 | fall | 0.047 | 0.538 | 4.801 | fall | 4.961 |
| 4 | rise | 0.059 | 0.535 | 0.871 | rise | 1.452 |
| 4 | fall | 0.049 | 0.535 | 0.420 | fall | 1.240 |
| 5 | rise | 0.059 | 0.802 | 1.273 | rise | 2.316 |
| 5 | fall | 0.049 | 0.802 | 0.596 | fall | 2.023 |
| 6 | rise | 0.067 | 0.806 | 1.275 | rise | 2.340 |
| 6 | fall | 0.055 | 0.806 | 0.595 | fall | 2.046 |
| 7 | rise | 0.072 | 0.808 | 1.348 | rise | 2.063 |
| 7 | fall | 0.059 | 0.808 | 0.666 | fall | 1.708 |

## Unconstrained and unannotated pins

`report_checks -unconstrained` listed 29 endpoints and OpenSTA found 13 drivers without parasitics, each of a kind that doc/block.rst lists:

- `launch_*/CLK`, `capture_*/CLK`, `rcv_*/CLK` (16 unconstrained): a clock pin, where a clock path ends; its arrival enters the checks of its cell
- `launch_*/Q_N`, `capture_*/Q_N` (12 unconstrained): a kit flop's inverted output, which drives nothing
- `clkload*/X` (1 unconstrained): a load cell that CTS hangs on a clock net; its output drives nothing

Without parasitics: capture_0/Q_N capture_1/Q_N capture_2/Q_N capture_3/Q_N clkload0/X launch_0/Q_N launch_1/Q_N launch_2/Q_N launch_3/Q_N launch_4/Q_N launch_5/Q_N launch_6/Q_N launch_7/Q_N.

## Misses

- `nimble:block:hold:ss/bit4`: fall at the driver's input, slack -0.024 ns at rcv_4/D
- `nimble:block:hold:ss/bit5`: fall at the driver's input, slack -0.278 ns at rcv_5/D
- `nimble:block:hold:ss/bit6`: fall at the driver's input, slack -0.276 ns at rcv_6/D
- `nimble:block:hold:ss/bit7`: fall at the driver's input, slack -0.086 ns at rcv_7/D
