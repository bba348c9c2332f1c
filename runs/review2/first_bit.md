# First bit after a long idle, lsdrv_ssd_2 to lsrx_slc_1

## Bench

The link is the plan's benchmark on schematic netlists. An sg13g2_inv_1 drives input A of lsdrv_ssd_2, the driver drives a pi3 RC ladder of 1.30 kohm and 1.0 pF (4.35 mm at 300 ohm/mm and 0.23 pF/mm), lsrx_slc_1 reads the far end, and its output X drives an sg13g2_inv_1 loaded with 20 fF. Each cell has a separate supply source. The CDL files were turned into X instances of the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits by benches/study/cdl_to_ngspice.py.

Bits are named at the driver input A, so the bench source drives the first inverter with the complement. Bit time is 10 ns and the source edges are 50 ps. Delays run from the 50 % crossing of A to the 50 % crossing of X.

What was not simulated: layout parasitics of the cells, supply and ground resistance, coupling, noise, mismatch, and any corner other than ss (mos_ss, 1.08 V, 125 C) and tt (mos_tt, 1.20 V, 25 C).

## Cases

Case (a) starts from the DC operating point with A high and sends one 0 at 10 ns. Case (b) starts from the DC operating point with A low, sends three 1s from 10 ns and a lone 0 at 40 ns. A third copy of case (a), the free latch below, gets no latch state. The deck also ramps an ideal source at a separate receiver from 0 V to VDD and back over 70 ns, which gives the receiver's trip points. All parts are independent circuits in one 70 ns transient with a 10 ps maximum step, one deck per corner.

The receiver holds its state in a latch (MP1, MN1), and the idle-high operating point is not unique. Left alone, ngspice put the ss free latch at mid-rail (X at 0.712 V, far end at 0.588 V) and the tt free latch in the state with X low. For cases (a) and (b) we set the latch node xb with .ic to the state that matches the input (0 V for A high, VDD for A low). The .ic holds xb only while the operating point is solved. X stayed at its rail after release, so the point is a stable one. We use .ic rather than .nodeset because in a draft of this deck a .nodeset on xb was lost once ngspice fell back to gmin stepping.

## Commands

```
mkdir -p /tmp/firstbit
cd "$(git rev-parse --show-toplevel)"
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/firstbit/
python3 benches/study/cdl_to_ngspice.py cells/lsdrv_ssd_2/lsdrv_ssd_2.cdl cells/lsrx_slc_1/lsrx_slc_1.cdl > /tmp/firstbit/cells.spice
cp benches/study/first_bit_polarity.sp benches/study/first_bit_polarity_tt.sp /tmp/firstbit/
cd /tmp/firstbit
export PDK=ihp-sg13g2
ngspice -b first_bit_polarity.sp > ss.log 2>&1
ngspice -b first_bit_polarity_tt.sp > tt.log 2>&1
```

All ss figures below come from `ngspice -b first_bit_polarity.sp` (log kept as first_bit_ss.txt) and all tt figures from `ngspice -b first_bit_polarity_tt.sp` (first_bit_tt.txt). Each run took about 12 s on one thread.

## Results

| Corner | Case | Far end at DC (V) | Far end at the A edge (V) | Lowest far end in the 0 bit (V) | X at the A edge (V) | X 50 % crossing after the A edge | X fell |
|---|---|---|---|---|---|---|---|
| ss | (a) idle high | 0.909 | 0.909 | 0.587 | 1.080 | none | no |
| ss | (b) idle low, 1 1 1 0 | 0.148 | 0.570 | 0.505 | 0.000 | none | no, X had not risen |
| ss | (a) free latch | 0.588 | 0.588 | 0.512 | 0.712 | 2.28 ns | yes, from mid-rail |
| tt | (a) idle high | 1.027 | 1.027 | 0.608 | 1.200 | none | no |
| tt | (b) idle low, 1 1 1 0 | 0.143 | 0.634 | 0.529 | 0.000 | none | no, X had not risen |
| tt | (a) free latch | 0.634 | 0.634 | 0.529 | 0.000 | none | no, X started low |

The far-end DC levels with the latch set are 0.909 V idle high and 0.148 V idle low at ss, and 1.027 V and 0.143 V at tt. The ss idle-high level in this netlist is 0.909 V, not the 0.999 V quoted in the review. The ramp gave receiver trip points of 0.808 V rising and 0.422 V falling at ss, and 0.891 V and 0.501 V at tt.

## Conclusion

Case (a) differs from case (b) in the way the review predicted. At ss the lone 0 in (b) starts from 0.570 V, which is 0.34 V below the 0.909 V idle-high level of (a). With the latch set high, the far end in (a) fell only to 0.587 V in the 0 bit, well above the 0.422 V falling trip point. X stayed high and the first 0 was lost at both corners.

The other half of the prediction did not hold. In (b) the lone 0 did not cross the threshold early, because X never rose. The three 1s lifted the far end to only 0.570 V at ss (0.634 V at tt), below the rising trip point, so X stayed low through the whole pattern. Case (b) looks right during its 0 bit only because the 1s before it were lost. After its first edge the far end in (b) stays between 0.505 V and 0.570 V at ss (0.529 V and 0.634 V at tt). That range lies inside the receiver's hysteresis window at both corners, so in these runs the first bit of either polarity after a long idle does not reach X.

The suggested fix of two runs from the DC operating point, input low and input high, shows this failure only if the receiver latch is set to match the idle input. Without that the ss idle-high run starts at mid-rail and X falls 2.28 ns after the edge, which a bus that has really idled high would not show.
