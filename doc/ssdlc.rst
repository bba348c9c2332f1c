The SSDLC pair
==============

lsdrv_ssd_2 and lsrx_slc_1 form the symmetric source-follower pair of the
review's section IV.A.1. The driver buffers A onto the common gate ``g`` of
an NMOS follower from VDD and a PMOS follower to VSS, so the wire Y rises
towards VDD - Vtn and falls towards |Vtp|, both thresholds raised by body
effect. The receiver restores full swing at its output X, which follows A.
Neither cell needs a supply beside VDD.

The first drawn pair carried no bit on the benchmark line at tt or ss. This
page gives the static levels and thresholds that explain it, the circuit
that replaced it, and the region over which the new pair is rated.

Static levels and thresholds
----------------------------

We judge the pair by two DC properties. The driver's levels are Y with A
held high and held low. A follower never stops conducting, so Y keeps
creeping towards the rail, and its true DC level says little about a bit.
The study therefore gives Y 20 ns after a step of A into 1.0 pF, starting
from the DC point of the opposite input, beside the DC level. The 20 ns
is the rated bit time at 1.0 pF. The receiver's thresholds are the values
of A at which X crosses VDD/2 on a 20 us rising ramp and on a falling one.

A pair works when the receiver's rising threshold lies below the driver's
high level and its falling threshold above the low level, each with a
margin for noise. ``make study`` (``nimbleswing/study.py``) runs both
benches on the netlists that ``signoff extract`` writes. The table is
``runs/ssdlc/levels.md`` from ``make study`` at commit 619fc83.

.. list-table:: Redesigned pair, 20 ns into 1.0 pF
   :header-rows: 1

   * - corner
     - low (V)
     - high (V)
     - DC low (V)
     - DC high (V)
     - falling threshold (V)
     - rising threshold (V)
     - margin below (V)
     - margin above (V)
   * - tt
     - 0.503
     - 0.715
     - 0.087
     - 1.098
     - 0.608
     - 0.610
     - 0.106
     - 0.105
   * - ss
     - 0.492
     - 0.609
     - 0.142
     - 0.986
     - 0.554
     - 0.556
     - 0.062
     - 0.053
   * - ss_cold
     - 0.582
     - 0.518
     - 0.044
     - 1.020
     - 0.543
     - 0.549
     - -0.039
     - -0.031
   * - sf
     - 0.474
     - 0.689
     - 0.046
     - 1.059
     - 0.643
     - 0.645
     - 0.169
     - 0.044
   * - fs
     - 0.533
     - 0.741
     - 0.124
     - 1.134
     - 0.573
     - 0.574
     - 0.040
     - 0.167

sf and fs are mos_sf and mos_fs at 1.20 V and 25 C. At those skew corners
the receiver's threshold and the middle of the driver's levels move apart,
because one threshold of the pair rises while the other falls, and the
margin on one side drops to about 40 mV. At 1.08 V that margin is gone,
and the pair fails at both skew corners (see Limits of the rating).

The first pair, run through the same benches with 2 us ramps
(``runs/ssdlc/levels_first_pair.md``), failed at the rising threshold.

.. list-table:: First pair, 20 ns into 1.0 pF
   :header-rows: 1

   * - corner
     - low (V)
     - high (V)
     - falling threshold (V)
     - rising threshold (V)
   * - tt
     - 0.525
     - 0.694
     - 0.545
     - 0.762
   * - ss
     - 0.518
     - 0.585
     - 0.475
     - 0.695
   * - ss_cold
     - 0.600
     - 0.500
     - 0.396
     - 0.780

Hand level
~~~~~~~~~~

An NMOS follower with its gate at VDD stops near V = VDD - Vth(Vsb = V).
The study reads Vth from the model (PSP's ``vth`` of one 0.96 um follower
finger, gate and drain at VDD) over a sweep of the source voltage and
solves that equation. At tt it gives 0.676 V against the 0.715 V that the
extracted driver reaches after 20 ns, and at ss 0.557 V against 0.609 V.
The driver sits above the hand level because the follower keeps
conducting below threshold. ``tests/test_bench_sim.py`` runs the study at
tt on freshly built cells and requires the settled level to lie at most
0.10 V above the hand level. A swapped level (0.503 V) would fall outside
that, and so would a hand level without body effect (Vth = 0.456 V at
Vsb = 0 gives 0.744 V, above the driver).

Why the first pair failed
~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold was not the only problem. The level converter's feedback
devices MN1 and MP1 hold the state through the pass devices MP3 and MN3,
so the receiver draws its holding current from the wire. Weaker feedback
does not remove it. In the schematic runs of
``benches/study/ssdlc_options.py`` (``runs/ssdlc/options.md``), a converter
with six-segment feedback devices and wider pass devices still drew up to
17 uA at tt and 9 uA at ss on the way to its threshold. The NMOS follower
of the three-finger (2.88 um) driver sources only 5.3 uA at ss with Y at
0.60 V, and 1.6 uA at 0.65 V. The wire then settles where the follower's
current equals the receiver's, below the threshold, as the first pair's
far end did on the benchmark line (between 0.55 V and 0.61 V at tt). The
review notes that P1 and N1 can be very weak. Here they would have to hold
below about 1 uA. Scaling the six-segment figure, that takes a 0.3 um
device about a hundred gate segments long at tt.

The chosen circuit
------------------

The receiver is the review's level converter without its feedback pair.
The review remarks that, ignoring P1 and N1, the converter's transfer curve
is a compressed copy of that of the P2-N2 pair. Without the feedback the
pass devices N3 and P3 only limit the gate swing of P2 and N2, and they
keep P2 partly on when an idle wire creeps above VDD - Vtn. So they are
dropped as well, and the wire drives P2 and N2 directly. The input is then
a gate load only, with no DC current from the wire.

.. list-table:: lsrx_slc_1, 2.40 um wide
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - W/L (um)
   * - MP2
     - xb
     - A
     - VDD
     - 0.50/0.26 (two 0.13 um segments)
   * - MN2
     - xb
     - A
     - VSS
     - 0.30/0.26 (two 0.13 um segments)
   * - MPX
     - X
     - xb
     - VDD
     - 1.12/0.13
   * - MNX
     - X
     - xb
     - VSS
     - 0.74/0.13

P2 and N2 are ratioed so that their trip point sits at the middle of the
driver's levels. At tt and ss both move with the thresholds of the same
kind of devices, so they stay together. While A sits between the rails,
P2 and N2 conduct together, and their doubled gate length halves that
current. In schematic runs at 1.0 pF, tt and 20 ns bits
(``runs/ssdlc/options.md``), it cut the receiver's energy of one rise and
one fall from 183 fJ to 93 fJ. The output inverter is an sg13g2_inv_1 and
drives the next gate.

.. list-table:: lsdrv_ssd_2, 3.84 um wide
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - W/L (um)
   * - MN1, MP1
     - n1
     - A
     - VSS, VDD
     - 0.50/0.13, 0.74/0.13
   * - MN2, MP2
     - g
     - n1
     - VSS, VDD
     - 0.74/0.13, 1.12/0.13
   * - MNF
     - VDD
     - g
     - Y
     - 2.88/0.13 (three fingers)
   * - MPF
     - VSS
     - g
     - Y
     - 3.60/0.13 (three fingers)

The followers are widened from two fingers to three. Their current near
the levels sets how far the wire moves in a bit, so the wider followers
widen the eye at a given bit time. A fourth finger would still fit the
4.80 um budget, but it adds gate load on ``g`` and energy for a small gain.
Each cell's ``ranges.toml`` records the calculation behind these sizes.

The tables give the sizes as drawn for this study. The sizing loop
(``doc/loop.rst``) later kept ``lsdrv_ssd_2`` as it is and moved
``lsrx_slc_1`` to MP2 0.65/0.26, MN2 0.39/0.26, MNX 0.64/0.13 and MPX
0.98/0.13. The first stage keeps the ratio of 1.67 and so its trip point,
and the pair's delay at 1.0 pF and tt fell from 5.57 ns to 5.31 ns for
2.3% more energy (``runs/loop/lsrx_slc_1.md``). The study's figures in
``runs/ssdlc/`` are those of the drawn sizes, at the commits that they
name.

Options we did not take
-----------------------

The figures below are from the same schematic runs
(``runs/ssdlc/options.md``).

A PMOS follower in an NWell of its own, tied to Y, has no body effect and
lowers the low level. It moved the first driver's low level after 20 ns at
tt from 0.523 V to 0.446 V. The kit's rule NW.b1 asks for 1.80 um
of PWell between NWells on different nets. The island would need that
clearance from the cell's own NWell, from both neighbours' NWells at the
cell edges and from the NWell of the row above, which reaches within
0.39 um of the shared VDD rail. In a 3.78 um row that leaves no height for
the island in the PMOS half, and its width alone would exceed the driver's
4.80 um budget.

Wider pass devices narrow the hysteresis, but the current drawn from the
wire at the threshold stays that of the feedback devices, as above. A Schmitt trigger first stage keeps
the input a gate load, but with two-segment 0.3 um feedback devices its
hysteresis was 0.139 V at tt and 0.127 V at ss, close to the whole eye
at ss. A keeper inverter from X back to ``xb`` has the same problem. With
a four-segment 0.3 um keeper the pair lost ten of its 22 bits at 1.0 pF
and 20 ns, at tt and at ss.

Rated region
------------

The pair is rated where every bit of the benchmark pattern is received at
tt and ss, from both DC starts, lone bits included. The signoff rows
``ssdlc_function_*`` and ``ssdlc_first_bit_*`` judge these points on the
``ssdlc_rated`` deck. The figures are from ``cells/lsrx_slc_1/rating.md``,
written by ``make bench JOBS=8`` at commit c29b07d with the receiver at the
loop's sizes and the driver laid out again for pin access.

.. list-table::
   :header-rows: 1

   * - wire (pF)
     - bit time (ns)
     - eye at tt (V)
     - eye at ss (V)
     - pair energy at tt (fJ)
   * - 0.5
     - 10
     - 0.214
     - 0.133
     - 209
   * - 1.0
     - 20
     - 0.212
     - 0.132
     - 383
   * - 3.0
     - 60
     - 0.198
     - 0.123
     - 1058

The energy is that of one rise and one fall, driver and receiver
together. At 1.0 pF it is 0.26 of sg13g2_buf_4's 1473 fJ, inside the plan's
1/3, although buf_4 runs at 5 ns and the pair at 20 ns. The energy grows
with the bit time, because the followers keep charging the wire and the
receiver's first stage conducts while the input crosses slowly.

At the benchmark's own bit times (5 ns up to 1.0 pF) the pair works at
0.5 pF at tt and loses bits at 1.0 pF, so the benchmark's rows
``ssd_2_swing``, ``slc_1_function`` and ``ssdlc_first_bit`` stay in
``signoff/pending``.

Limits of the rating
~~~~~~~~~~~~~~~~~~~~

The signed ss corner is hot (125 C). At mos_ss the followers' thresholds
rise as the die cools, and the pair needs longer bits
(``runs/ssdlc/bit_time.md``, ``make study`` at commit 619fc83, 1.0 pF):

.. list-table::
   :header-rows: 1

   * - temperature at mos_ss, 1.08 V
     - shortest of 20, 30, 40, 60 and 100 ns that passed
   * - 125 C
     - 20
   * - 25 C
     - 40
   * - 0 C
     - 60
   * - -40 C (ss_cold)
     - 100

So the rating holds at ss only for a hot die. At 1.08 V the pair also
fails at mos_tt at -40 C, where the lone bit after idle is lost, and at
mos_sf and mos_fs at 25 C and -40 C, where the far-end levels lie on one
side of the receiver's threshold and every bit of one polarity is lost.
The rows ``ssdlc_function_cold`` and ``ssdlc_first_bit_cold`` run the
rated deck at 25 C and -40 C, and they stay in ``signoff/pending`` while
it fails there. At tt and 1.20 V the rated deck passed at -40 C and 25 C
as well, in signoff's spec check of the CI run in ``runs/ci_time.md``. At
ss_cold the followers' levels cross after 20 ns, and no rated point works.

The rating also assumes that the driver and the receiver share one VDD
and that the wire is quiet. The receiver has no hysteresis, and the far
end crosses its threshold at a few mV per ns. Noise of 10 mV on the wire
at 3.0 pF and ss gave runt pulses at X in a schematic run, and a driver
supply 60 mV below the receiver's lost bits at 1.0 pF and ss. Both cases
come from the review of this design (``doc/design_review.rst``) and stand
in ``signoff/pending``. A capture flop that samples X at the end of the
bit sees the settled level, as long as the noise stays inside the margin
there.
