The benchmark
=============

Every pair is judged on the line of the review's Fig. 1. An sg13g2_inv_1
drives the driver's input, the driver drives a π3 RC ladder (C/6, R/3, C/3,
R/3, C/3, R/3, C/6) of 300 ohm/mm and 0.23 pF/mm, the receiver reads its far
end, and an sg13g2_inv_1 with 20 fF reads the receiver. sg13g2_buf_4 runs on
the same wire between the same two inverters, with no receiver, as the
full-swing reference.

.. list-table::
   :header-rows: 1

   * - wire (pF)
     - length (mm)
     - resistance (ohm)
     - bit time (ns)
   * - 0.5
     - 2.17
     - 652
     - 5.00
   * - 1.0
     - 4.35
     - 1304
     - 5.00
   * - 1.5
     - 6.52
     - 1957
     - 8.80
   * - 2.0
     - 8.70
     - 2609
     - 15.65
   * - 2.5
     - 10.87
     - 3261
     - 24.46
   * - 3.0
     - 13.04
     - 3913
     - 35.22

The bit time is max(5 ns, 3 Rw Cw).

Decks and runs
--------------

The line, the loads, the pattern, the pairs, the bit time and the clock
edges are defined once, in ``nimbleswing/benchmark.py``, which the deck
writer, the measurements and the tables all read.
``nimbleswing/bench.py`` writes one deck per pair (``benches/bench_ssdlc.sp``,
``benches/bench_pdiff.sp``), one for sg13g2_buf_4
(``benches/bench_buf4.sp``), and one for the SSDLC pair's rated region
(``benches/bench_ssdlc_rated.sp``: 0.5, 1.0 and 3.0 pF at 10, 20 and 60 ns
bits, ``doc/ssdlc.rst``). A deck holds the line twice, once starting from
the DC operating point with the driver's input low (copy ``l``) and once
with it high (copy ``h``). Each cell and each bench inverter has its own
supply sources, so the energy of every cell is measured apart. The control
section runs the loads one after another in the same ngspice process
(``alterparam`` and ``reset``), with one thread, and writes each load's
waveforms with ``wrdata``. ``make decks`` regenerates the decks, and signoff's
``[[rebuilt]]`` entry compares them with the committed ones.

``make bench`` extracts the four cells and sg13g2_buf_4 with ``signoff
extract`` into ``build/bench/extract`` (a netlist left there by an earlier
run is removed first, and each new one must hold its cell's subcircuit), runs every deck at tt, ss and ss_cold
(``--jobs`` runs at once), and writes ``runs/bench/``: one table and one plot
per pair and corner, the hand-energy table, and the rated region of the SSDLC
pair from its rated deck into ``cells/lsdrv_ssd_2/rating.md`` and
``cells/lsrx_slc_1/rating.md``.
Our runs take the bench inverters from the kit's SPICE netlist and
sg13g2_buf_4 from its extraction. signoff's own runs of the same decks
supply its extracted sg13g2_inv_1 instead.

The pattern
-----------

Each copy idles for one bit, sends a lone bit of the other polarity, idles
for two bits, then runs four periods of 1010 and a final idle bit. The latch
nets of lsrx_pdiff_1 (``lq`` and ``lqb``) are held by ``.ic`` at the state
that matches the idle input while the DC point is solved, since the DC
solution of a latch is not unique.

A bit is received when the load inverter's output lies on the right side of
VDD/2 at the end of the bit: at the next input edge for the static pairs, and
just before the next rising CLK edge for lsrx_pdiff_1. A receiver whose delay
is longer than one bit is therefore not working at that bit time. A pair
works at a load when every bit is received and its far-end eye is at least
the least swing that the pair's swing row in signoff asks for (0.24 V for
the PDIFF pair, 0.30 V for the SSDLC pair). The energy budget under each
table is judged only where the pair works at 1.0 pF.

Clock placement for lsrx_pdiff_1
--------------------------------

CLK reaches the receiver through an sg13g2_inv_1 on its own supply. A
receiver has one clock phase, so CLK rises once every bit, from the lone
bit to the end of the periodic part, at one offset from the data edges.
That offset is placed by bisection, 7 steps on a grid of 1/128 of the bit
time, at the earliest value at which every bit of both copies is captured,
the lone bits and the periodic part alike. Slot 0 has a short clock pulse
that sets the latch to the idle level. The tables give the offset as
measured from the data edge to CLK at the receiver, the latest over both
copies.

The final run adds one grid step to the offset. At the earliest capture
the amplifier sees the far end right at its trip point, and there the
decision turned on the time step: at 2.0 pF and tt, a capture that a
bisection step had found was lost in a rerun at the same offset. The delay
of the pair is the data-to-output delay with the clock at that offset, so it
holds the offset and clock-to-Q.

Figures
-------

``nimbleswing/measure.py`` reads the waveforms.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is taken
   * - delay
     - 50% of the first inverter's input to 50% of the last inverter's
       output, the worse of rise and fall over the last period of both copies
   * - first-bit delay
     - the same for the leading edge of the lone bit in both copies
   * - every bit received, first bits received
     - every periodic bit of both copies, and the lone bit with the bit after
       it in both copies
   * - swing
     - far-end eye over the last two periods: the lowest high level minus the
       highest low level, each level read at the end of its bit. A window's
       extreme would pick up a neighbouring bit when the sense is wrong.
   * - energy per transition
     - energy of one rise and one fall of the wire, the review's full
       switching (its equation (1)): energy from the cell's own supplies
       over the last period of copy ``l``, less its static power over the
       same time. The supplies are the cell's supply ports, and a run that
       lacks one of their currents fails
   * - static power
     - power of the cell's supplies at the DC point, averaged over both
       copies
   * - peak VDD current
     - the largest magnitude of the cell's VDD current over the whole pattern
   * - hand energy
     - see below

The far-end levels of the last two periods are compared in every table, as
the check that the periodic part repeats.

Hand energy
-----------

The hand energy of a cell is the sum of Ctot·Vdd·Vs over the nets it
charges, counted once for each time the net rises in the last period (the
amplifier's nets rise twice, once for each clock). The supply of a net is the
one that its transistor channels reach without passing a rail or an input.
Ctot comes from a second ngspice run on the extracted netlist, flattened, in
which that net alone is ramped over its swing while every other net of the
cell is held at the DC start where the ramped net is low. Each net is ramped
over 1 ns and over 2 ns, and the charge difference removes the DC current
through the devices that the held nets turn on. A driver's output adds the
four capacitors of the wire, each with the swing of its own node, and the
receiver's input with the far end's swing (for sg13g2_buf_4, the load
inverter's input). A receiver's output adds the load inverter's input.

Some of a receiver's nets can be charged by no supply of its own, only from
its input through a channel. In the first lsrx_slc_1 these were ``nb``
behind the pass device MP3 and the nets ``mn1_1`` to ``mn1_3`` of the MN1
stack below it (``tests/cases/lsrx_slc_1_first_pair.cdl``). The present
receivers have none. The
driver charges these through the wire, so they are left free while the
receiver's input is ramped, and their charge counts in the driver's hand
energy. Any other net that swings with neither a supply nor a data input
behind it stops the measurement.

Checks of the figures
---------------------

Each kind of figure is compared once with a hand calculation or a second
simulation in ``tests/test_bench_sim.py``, at 1.0 pF and tt, on cells built
and extracted by the test itself. The area is checked in
``tests/test_tables.py``.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - tolerance
   * - lsdrv_lv_2's VDDL energy
     - (1 pF + Ctot of Y and of the receiver's input)·VDDL·Vs
     - 10%
   * - sg13g2_buf_4's rise and fall delays
     - the kit's Liberty intercept and slope for buf_4 and inv_1, plus
       0.69·Rw·Cw/2 for the line (Elmore), with the sense of rise against fall
     - 30%
   * - sg13g2_buf_4's peak VDD current
     - the on-current of its output PMOS (4.48 um) from an operating point
     - 20%
   * - rise and fall delays
     - a second deck with the input's polarity swapped
       (``tests/cases/buf4_swapped_polarity.sp``), measured by ngspice's own
       ``meas``, with rise and fall more than 10% apart so a swap shows
     - 3%
   * - first-bit delay and swing
     - the same second deck: its first edge leaves the DC point with the
       driver's input high, as copy ``h`` does, and ngspice reads the far
       end at the ends of its last four bits
     - 3% and 2%
   * - hand energy of lsdrv_lv_2 and lsrx_pdiff_1
     - the measured energy per transition
     - 20%
   * - static power of lsdrv_lv_2
     - an operating point of the cell alone at both input levels
     - 5%
   * - area
     - sg13g2_buf_4's eight sites of 0.48 um in the kit's LEF
     - exact

Energies and capacitances are compared in fJ and fF or with ``abs=0``,
because ``pytest.approx`` otherwise adds an absolute tolerance of 1e-12,
larger than any of them in joules or farads.

``tests/test_measure.py`` runs every measurement on synthetic waveforms:
edges just inside and just past a bit, the worse edge in both orders, a
crossed eye, a run that lacks one supply of a cell, a clocked run whose
copies see CLK 0.2 ns apart in both orders, a clocked bit that settles just
before and just after the next clock edge, a drift between the last two
periods, the window and net list of the hand energy, and ngspice output
that is missing or garbled, which fails.
