# The bus block's timing against ngspice at tt

Made by `python -m nimbleswing.blockspice --report runs/block` at 17d811d.

For one bit of each pair, ngspice runs the kit's input inverter, the extracted driver and receiver from `signoff extract`, and the bit's Q net and bus net written from the routed block's SPEF, with each coupling capacitor grounded as OpenSTA takes it. Two copies of the bit each start from their own DC point, as the Liberty's follower arcs do: in one the driver's input rises, in the other it falls, 0.1 ns after the clock's second rise. Every crossing is taken at the Liberty's fractions of its own pin's levels: the delay at 50%, the slew from 20% to 80%. OpenSTA's figures are those of the setup path of blocktiming at the same corner. A bit agrees when both edges keep their sense and delay and slew lie within 10%.

| bit | pair | edge at driver input | receiver input levels (V) | edge at receiver input, OpenSTA / ngspice | delay, OpenSTA (ns) | delay, ngspice (ns) | error | slew, OpenSTA (ns) | slew, ngspice (ns) | error | driver input slew, OpenSTA / ngspice (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | SSDLC | rise | 0.503 to 0.715 | rise / rise | 3.853 | 6.270 | -38.5% | 6.366 | 7.455 | -14.6% | 0.037 / 0.032 |
| 1 | SSDLC | fall | 0.503 to 0.715 | fall / fall | 4.117 | 6.384 | -35.5% | 6.520 | 7.371 | -11.5% | 0.029 / 0.025 |
| 6 | PDIFF | rise | 0.000 to 0.300 | rise / rise | 1.138 | 1.285 | -11.5% | 1.936 | 2.278 | -15.0% | 0.044 / 0.038 |
| 6 | PDIFF | fall | 0.000 to 0.300 | fall / fall | 1.025 | 1.064 | -3.7% | 1.804 | 1.839 | -1.9% | 0.034 / 0.029 |

- Bit 1: DISAGREES; its worse edge is the rise at the driver's input, 38.5% apart.
- Bit 6: DISAGREES; its worse edge is the rise at the driver's input, 15.0% apart.
