# The bus block's timing at tt

Made by `python -m nimbleswing.blocktiming --report runs/block` at 2f3b2d9.

OpenSTA with the arnoldi delay calculator read sg13g2_stdcell_typ_1p20V_25C.lib from the kit and lib/lowswing_tt.lib, the routed netlist, block/nimble_bus.sdc with the clock propagated, and the SPEF that OpenRCX writes from the routed block with the platform's rules.

Every bit is a lowswing bit (VDDL and REF at 0.30 V); lowswing_clc has no bit in the block.

Clock period 20 ns. Worst setup slack 14.079 ns, worst hold slack -0.308 ns.

## Setup

Each bit's path from the launch flop's clock to the capture point, for each edge at the driver's input, in ns. The capture point is the kit flop's D behind an SSDLC receiver and the PDIFF receiver's own D.

| bit | pair | edge at driver input | launch clock | CLK to Q | to driver | driver | bus wire | receiver | to capture | arrival | capture clock | setup time | required | slack |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | SSDLC | rise | 0.162 | 0.201 | 0.000 | 2.787 | 1.064 | 1.540 | 0.000 | 5.754 | 20.155 | 0.235 | 19.920 | 14.166 |
| 0 | SSDLC | fall | 0.162 | 0.182 | 0.000 | 2.916 | 1.198 | 1.355 | 0.000 | 5.814 | 20.155 | 0.257 | 19.899 | 14.085 |
| 1 | SSDLC | rise | 0.162 | 0.201 | 0.000 | 2.788 | 1.065 | 1.542 | 0.000 | 5.759 | 20.155 | 0.235 | 19.920 | 14.161 |
| 1 | SSDLC | fall | 0.162 | 0.182 | 0.000 | 2.918 | 1.200 | 1.357 | 0.000 | 5.819 | 20.155 | 0.257 | 19.898 | 14.079 |
| 2 | SSDLC | rise | 0.162 | 0.201 | 0.000 | 3.005 | 0.851 | 1.523 | 0.000 | 5.742 | 20.155 | 0.233 | 19.922 | 14.180 |
| 2 | SSDLC | fall | 0.162 | 0.182 | 0.000 | 3.192 | 0.938 | 1.342 | 0.000 | 5.817 | 20.155 | 0.253 | 19.902 | 14.085 |
| 3 | SSDLC | rise | 0.162 | 0.202 | 0.000 | 1.996 | 0.613 | 1.274 | 0.000 | 4.247 | 20.155 | 0.206 | 19.949 | 15.702 |
| 3 | SSDLC | fall | 0.162 | 0.182 | 0.000 | 2.107 | 0.683 | 1.163 | 0.000 | 4.298 | 20.155 | 0.222 | 19.933 | 15.635 |
| 4 | PDIFF | rise | 0.161 | 0.203 | 0.001 | 0.194 | 0.556 | none | none | 1.114 | 20.155 | 0.854 | 19.300 | 18.187 |
| 4 | PDIFF | fall | 0.161 | 0.183 | 0.001 | 0.119 | 0.542 | none | none | 1.006 | 20.155 | 0.791 | 19.364 | 18.357 |
| 5 | PDIFF | rise | 0.161 | 0.203 | 0.001 | 0.202 | 0.921 | none | none | 1.487 | 20.155 | 1.450 | 18.704 | 17.217 |
| 5 | PDIFF | fall | 0.161 | 0.183 | 0.001 | 0.121 | 0.890 | none | none | 1.356 | 20.155 | 1.349 | 18.805 | 17.449 |
| 6 | PDIFF | rise | 0.161 | 0.206 | 0.001 | 0.203 | 0.934 | none | none | 1.506 | 20.155 | 1.468 | 18.686 | 17.181 |
| 6 | PDIFF | fall | 0.161 | 0.187 | 0.001 | 0.122 | 0.903 | none | none | 1.373 | 20.155 | 1.367 | 18.788 | 17.415 |
| 7 | PDIFF | rise | 0.161 | 0.208 | 0.001 | 0.281 | 0.758 | none | none | 1.409 | 20.155 | 1.206 | 18.948 | 17.540 |
| 7 | PDIFF | fall | 0.161 | 0.189 | 0.001 | 0.168 | 0.749 | none | none | 1.267 | 20.155 | 1.107 | 19.048 | 17.781 |

## Hold

The same paths at their shortest, in ns.

| bit | pair | edge at driver input | arrival | capture clock | hold time | required | slack |
|---|---|---|---|---|---|---|---|
| 0 | SSDLC | rise | 5.745 | 0.161 | -0.158 | 0.003 | 5.742 |
| 0 | SSDLC | fall | 5.796 | 0.161 | -0.155 | 0.007 | 5.790 |
| 1 | SSDLC | rise | 5.750 | 0.161 | -0.159 | 0.003 | 5.747 |
| 1 | SSDLC | fall | 5.801 | 0.161 | -0.155 | 0.006 | 5.795 |
| 2 | SSDLC | rise | 5.733 | 0.161 | -0.156 | 0.005 | 5.728 |
| 2 | SSDLC | fall | 5.800 | 0.161 | -0.152 | 0.009 | 5.790 |
| 3 | SSDLC | rise | 4.238 | 0.161 | -0.134 | 0.028 | 4.210 |
| 3 | SSDLC | fall | 4.281 | 0.161 | -0.125 | 0.037 | 4.245 |
| 4 | PDIFF | rise | 1.107 | 0.160 | 0.995 | 1.155 | -0.048 |
| 4 | PDIFF | fall | 1.000 | 0.160 | 0.939 | 1.099 | -0.099 |
| 5 | PDIFF | rise | 1.481 | 0.160 | 1.591 | 1.751 | -0.270 |
| 5 | PDIFF | fall | 1.350 | 0.160 | 1.498 | 1.658 | -0.308 |
| 6 | PDIFF | rise | 1.499 | 0.160 | 1.609 | 1.769 | -0.270 |
| 6 | PDIFF | fall | 1.367 | 0.160 | 1.515 | 1.675 | -0.308 |
| 7 | PDIFF | rise | 1.402 | 0.160 | 1.347 | 1.507 | -0.105 |
| 7 | PDIFF | fall | 1.261 | 0.160 | 1.255 | 1.415 | -0.154 |

## The bus wire

Load and slews of each bit's driver and receiver on the setup path (pF and ns).

| bit | edge at driver input | driver input slew | driver load | driver output slew | receiver input edge | receiver input slew |
|---|---|---|---|---|---|---|
| 0 | rise | 0.037 | 0.801 | 6.082 | rise | 6.361 |
| 0 | fall | 0.029 | 0.801 | 6.227 | fall | 6.515 |
| 1 | rise | 0.037 | 0.801 | 6.087 | rise | 6.366 |
| 1 | fall | 0.029 | 0.801 | 6.231 | fall | 6.520 |
| 2 | rise | 0.037 | 0.800 | 5.971 | rise | 6.151 |
| 2 | fall | 0.029 | 0.800 | 6.060 | fall | 6.243 |
| 3 | rise | 0.037 | 0.536 | 4.035 | rise | 4.177 |
| 3 | fall | 0.029 | 0.536 | 4.109 | fall | 4.255 |
| 4 | rise | 0.039 | 0.535 | 0.320 | rise | 1.169 |
| 4 | fall | 0.030 | 0.535 | 0.155 | fall | 1.085 |
| 5 | rise | 0.039 | 0.802 | 0.401 | rise | 1.913 |
| 5 | fall | 0.030 | 0.802 | 0.166 | fall | 1.782 |
| 6 | rise | 0.044 | 0.806 | 0.399 | rise | 1.936 |
| 6 | fall | 0.034 | 0.806 | 0.167 | fall | 1.804 |
| 7 | rise | 0.047 | 0.808 | 0.556 | rise | 1.609 |
| 7 | fall | 0.037 | 0.808 | 0.287 | fall | 1.480 |

## Unconstrained and unannotated pins

`report_checks -unconstrained` listed 29 endpoints and OpenSTA found 13 drivers without parasitics, each of a kind that doc/block.rst lists:

- `launch_*/CLK`, `capture_*/CLK`, `rcv_*/CLK` (16 unconstrained): a clock pin, where a clock path ends; its arrival enters the checks of its cell
- `launch_*/Q_N`, `capture_*/Q_N` (12 unconstrained): a kit flop's inverted output, which drives nothing
- `clkload*/X` (1 unconstrained): a load cell that CTS hangs on a clock net; its output drives nothing

Without parasitics: capture_0/Q_N capture_1/Q_N capture_2/Q_N capture_3/Q_N clkload0/X launch_0/Q_N launch_1/Q_N launch_2/Q_N launch_3/Q_N launch_4/Q_N launch_5/Q_N launch_6/Q_N launch_7/Q_N.

## Misses

- `nimble:block:hold:tt/bit4`: fall at the driver's input, slack -0.099 ns at rcv_4/D
- `nimble:block:hold:tt/bit5`: fall at the driver's input, slack -0.308 ns at rcv_5/D
- `nimble:block:hold:tt/bit6`: fall at the driver's input, slack -0.308 ns at rcv_6/D
- `nimble:block:hold:tt/bit7`: fall at the driver's input, slack -0.154 ns at rcv_7/D
