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
creeping towards the rail and its true DC level says little about a bit.
The study therefore gives Y after a stated settling time into 1.0 pF,
starting from the DC point of the opposite input, and the DC level beside
it. The receiver's thresholds are the values of A at which X crosses VDD/2
on a slow rising ramp and on a slow falling one.

A pair works when the receiver's rising threshold lies below the driver's
high level and its falling threshold above the low level, each with a
margin for noise. In the first pair this failed at the rising threshold.
Its receiver switched up at 0.763 V at tt, while the driver reached
0.706 V after 20 ns and 0.740 V after 40 ns.

The threshold was not the only problem. The level converter's feedback
devices MN1 and MP1 hold the state through the pass devices MP3 and MN3,
so the receiver draws its holding current from the wire. In a schematic
run of the converter with six-segment feedback devices, that input current
peaked at 17 uA at tt and 9 uA at ss on the way to the threshold. The NMOS
follower of a 2.88 um driver sources only 5.3 uA at ss with Y at 0.60 V,
and 1.6 uA at 0.65 V. On the benchmark line the wire therefore settled
where the follower's current equalled the receiver's, below the threshold,
and no bit got through at tt, ss or ss_cold. The review notes that P1 and
N1 can be very weak. Here they would have to hold below about 1 uA, which
takes a 0.3 um device about a hundred gate segments long at tt.

The chosen circuit
------------------

The receiver is the review's level converter without its feedback pair.
The review remarks that, ignoring P1 and N1, the converter's transfer curve
is a compressed copy of that of the P2-N2 pair. Without the feedback the
pass devices N3 and P3 only limit the gate swing of P2 and N2, and they
keep P2 partly on when an idle wire creeps above VDD - Vtn. So they are
dropped as well, and the wire drives P2 and N2 directly. The input is then
a gate load only, with no DC current from the wire.

.. list-table:: lsrx_slc_1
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
     - 0.50/0.13
   * - MN2
     - xb
     - A
     - VSS
     - 0.30/0.13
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
driver's levels. Both the trip point and that middle are set by Vtn and
|Vtp| of the same devices, so they move together from corner to corner.
The narrow first stage also limits the current that flows through it while
A sits between the rails. The output inverter is an sg13g2_inv_1 and drives
the next gate.

.. list-table:: lsdrv_ssd_2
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

In schematic runs of this pair on the benchmark line, the receiver switches
at 0.606 V falling and 0.612 V rising at tt, and at 0.549 V and 0.557 V at
ss. The far-end eye in the periodic part at 1.0 pF and 20 ns bits runs from
0.501 V to 0.732 V at tt and from 0.483 V to 0.634 V at ss, so the margins
at ss are 66 mV below and 77 mV above. The first stage draws about 1.8 uA
at tt and 1.1 uA at ss with A at the wire's levels, and under 0.05 uA once an
idle wire has crept below 0.3 V or above 0.9 V.

Options we did not take
-----------------------

A PMOS follower in an NWell of its own, tied to Y, has no body effect and
lowers the low level. In a schematic run it moved the low level after
20 ns at tt from 0.524 V to 0.446 V. The kit's rule NW.b1 asks for 1.80 um
of PWell between NWells on different nets. The island would need that
clearance from the cell's own NWell, from both neighbours' NWells at the
cell edges and from the NWell of the row above, which reaches within
0.39 um of the shared VDD rail. In a 3.78 um row that leaves no height for
the island in the PMOS half, and its width alone would exceed the driver's
4.80 um budget.

Stronger feedback with wider pass devices narrows the hysteresis, but the
input current grows with it, as above. A Schmitt trigger first stage keeps
the input a gate load, but in schematic runs its hysteresis stayed at
0.14 V or more even with 0.3 um feedback devices, close to the whole eye at ss.

Rated region
------------

The pair is rated where every bit of the benchmark pattern is received at
tt and ss, from both DC starts, lone bits included. The schematic runs
support a bit time of 20 ns per pF of wire, and at least 10 ns.

.. list-table::
   :header-rows: 1

   * - wire (pF)
     - bit time (ns)
   * - 0.5
     - 10
   * - 1.0
     - 20
   * - 3.0
     - 60

At ss_cold the followers' levels cross (VDD - Vtn below |Vtp| with body
effect at -40 C and 1.08 V), and no bit time in the schematic runs up to
60 ns opened the eye. ss_cold is a study corner, and the datasheet states
that the pair does not work there.
