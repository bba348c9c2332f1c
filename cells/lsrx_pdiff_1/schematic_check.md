# lsrx_pdiff_1: schematic check at 0.30 V swing

The receiver was simulated on its schematic (cells/lsrx_pdiff_1/lsrx_pdiff_1.cdl
from the hand sizes in sizes.toml) with REF = 0.30 V, to check that it
resolves both levels of D before the cell is laid out. No layout parasitics,
mismatch or supply noise were simulated, and the corners were tt (mos_tt,
1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C) only.

## Bench

benches/study/pdiff_resolve_body.sp drives D with the pattern 0 1 0 1 1 0 0 1
at 0 V and 0.30 V, 10 ns a bit with 0.1 ns edges, and CLK rises 5 ns after
each D edge. Q drives 5 fF. Q is read 0.5 ns before each bit ends. Five more
receivers on the same clock hold D at DC levels 0.02 V apart around
REF/2 = 0.15 V, which brackets the trip point. All run in one 80 ns
transient with a 5 ps step.

    mkdir -p /tmp/pdr
    cd "$(git rev-parse --show-toplevel)"
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/study/pdiff_resolve_*.sp /tmp/pdr/
    python3 benches/study/cdl_to_ngspice.py cells/lsrx_pdiff_1/lsrx_pdiff_1.cdl > /tmp/pdr/cells.spice
    cd /tmp/pdr
    PDK=ihp-sg13g2 ngspice -b pdiff_resolve_tt.sp
    PDK=ihp-sg13g2 ngspice -b pdiff_resolve_ss.sp

Each run took about 40 s on one thread.

## Results

| corner | Q for 0 1 0 1 1 0 0 1 | clock to Q, rise | clock to Q, fall | D read as 1 from | D read as 0 up to |
|---|---|---|---|---|---|
| tt | 0 1 0 1 1 0 0 1 | 276 ps | 357 ps | 0.15 V | 0.13 V |
| ss | 0 1 0 1 1 0 0 1 | 428 ps | 558 ps | 0.13 V | 0.11 V |

Every bit was captured at both corners, with Q within 1 uV of a rail. The
trip point lies between 0.13 V and 0.15 V at tt and between 0.11 V and
0.13 V at ss, so both levels of a 0.30 V swing clear it by at least 0.13 V.
Offset from mismatch is not in these figures.
