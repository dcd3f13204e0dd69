Block interfaces
================

Every block of the slice is one subcircuit in ``circuits/``. The supplies are
``vcc vdd gnd`` at the end of every port list, in that order. This page gives
the signal levels, polarities and unit currents that the blocks agree on, so
that each can be designed and tested alone against the same loads.

Supplies and corners
--------------------

======== ====================== ======== ========
corner   process, res/cap/hbt   vcc (V)  vdd (V)
======== ====================== ======== ========
tt       tt, typ, 27 °C         2.500    1.20
ss_hot   ss, wcs, 125 °C        2.375    1.14
ss_cold  ss, wcs, -40 °C        2.375    1.14
ff_cold  ff, bcs, -40 °C        2.625    1.26
======== ====================== ======== ========

Decks use ``{vcc}`` and ``{vdd}``. An npn13G2 keeps ``|Vce|`` at or under
1.6 V at every corner, also when it carries no current, and a forward base to
collector voltage under 0.3 V. Every terminal pair of an sg13_lv device stays
within 1.32 V. Where a switch has to reach a node on vcc it is an sg13_hv
device or an HBT.

CML levels
----------

Two levels are used between blocks.

========= ================================ ============== ==================
level     high (single-ended)              swing           used for
========= ================================ ============== ==================
A (data)  vcc                              0.20 V          all CML data ports
B (clock) vcc − 0.70 V                     0.20 V          ckq, ckx
========= ================================ ============== ==================

The swing is single-ended, so both levels are 400 mVppd differential. Level A
drives upper (data) pairs directly: a base at vcc above a collector at
vcc − 0.2 V keeps the forward base-collector voltage at 0.2 V. Level B drives
lower (clock, select) pairs of a two-high stack, so that at ss_cold, where
Vbe is 0.93 V at 1 mA, the clock pair's collector sits 0.25 V or less under
its base and the tail HBT keeps 0.2 V or more of forward margin. A block that
needs level B from a level-A signal (a mux select) makes it inside itself.

Linear ports are different:

============ ===========================================================
port         level
============ ===========================================================
ctle out     common mode vcc − 0.35 V, differential up to ±0.30 V
summer sum   open collectors; the loads (100 Ω rppd to vcc a side) sit in
             the quad; common mode about vcc − 0.21 V
============ ===========================================================

Polarity
--------

``pad_p`` above ``pad_n`` is a one. Every differential port keeps that sense
(``sum_p`` above ``sum_n``, ``ev_p`` high, ``d3_p`` high, ``c2mos`` output
high, ``q`` high). A slicer decides one when
``v(sum_p) − v(sum_n)`` exceeds its threshold.

Data slicers sample on the rising edge of ``ck_p`` (even bits) and on its
falling edge (odd bits). The error slicer samples on a rising edge of
``ck_p``.

Codes
-----

Codes are CMOS levels on vdd. A current DAC magnitude is segmented: ``m0`` is
the binary least significant bit (weight 1) and ``t1`` to ``t15`` are
thermometer lines of weight 2 each, so the magnitude runs from 0 to 31 and a
step of one LSB switches at most two unit cells. Line ``tk`` is high exactly
when the upper four magnitude bits are at least k. The sign ``s`` low makes
a code positive.

A positive code on a slicer's injection port raises that slicer's threshold.
A positive tap code on the summer subtracts that tap: with h2 at +c and a
previous-but-one bit of one, the summer output falls by c LSB.

Reset
-----

``rst_n`` is a CMOS level on vdd and is asserted low. Every bench holds it
low through the operating point and releases it before the clock starts (the
lane bench at 0.5 ns, with the clock's first edge at 1 ns).

============ =====================================================================
block        state while ``rst_n`` is low
============ =====================================================================
demux_cml    ÷2 and ÷4 dividers cleared: ``dv2`` and ``dv4`` high, ``ck125`` low
demux_cmos   divider and arm registers at zero
============ =====================================================================

After release the clock buffer's park (``ck_p`` high) holds the cleared state,
and the first falling edge of ``ck_p`` moves ``dv2`` low.

Bias
----

``vbn`` biases HBT tails. An npn13G2 with ``Nx = 1`` whose emitter goes to
gnd through 200 Ω of rppd (w = 1 µm, l = 0.6 µm, ``b = 0``) sinks
0.25 mA. A tail of N units is one npn13G2 with ``Nx = N`` and 200/N Ω, so
every tail runs at the same current density and copies the reference
exactly.

``vbm`` biases NMOS current cells. An sg13_lv_nmos of w = 1 µm, l = 1 µm at
``vbm`` with its source at gnd and its drain at 0.4 V or more sinks 5 µA.

Wire loads and junctions
------------------------

Every inner net that runs between devices carries an estimated wire load as
``cparasitic`` (2 fF for a net inside a cell, 5 fF between cells of a block,
20 fF for a clock or data net that crosses the slice). Every MOS device is
given ``ad``, ``as``, ``pd`` and ``ps``.
