==============
PASA datasheet
==============

The PASA turns the charge of a detector pad into a differential
semi-Gaussian pulse for an ADC. A charge-sensitive amplifier (CSA)
integrates the charge on Cf, a pole-zero network passes its step on as a
charge pulse, stage A turns that into an exponential (the CR stage), and the
fully differential stage B filters it (the RC stage). The shaping is CR-RC
with equal time constants, so the pulse peaks about 120 ns after the charge
arrives. A constant-gm bias cell feeds every stage and stops them all in
shutdown.

Every figure below names the run that made it. Each cell of the chain is
laid out and passes drc, lvs and pex on its own, but the PASA's top cell is
not assembled yet, so the rows of the specification run on the PASA's
schematic and stand in signoff/pending until the PASA is laid out and
extracted. A chain of the five cells' extracted netlists under the PASA's
schematic top meets the gain, peaking and linearity rows at tt, ss 85 C
and ff -40 C, at 300 kOhm and 2.3 MOhm, and over 30 mismatch samples at tt
and 1 MOhm (Results).

Chain
=====

======== ======================== ==================================================================
Cell     File                     Content
======== ======================== ==================================================================
csa      ``cells/csa.spice``      input device, nfet cascode, cascoded pfet load, Cf (2 units), Mf
pz       ``cells/pz.spice``       Mpz (4 copies of Mf) in parallel with Cpz (8 units), csa_out to va
shaper_a ``cells/shaper_a.spice`` stage A with Rsh1 and Csh1 (5 units), and its unity-gain replica
shaper_b ``cells/shaper_b.spice`` stage B with R2, Rf2 and Cf2 (4 units), common-mode loop, VDD/2
bias     ``cells/bias.spice``     constant-gm reference, the CSA's gate lines, start-up, shutdown
pasa     ``cells/pasa.spice``     the five cells and the ports below
======== ======================== ==================================================================

Positive charge moves csa_out down, sha_out up and V(OUTP) - V(OUTN) up.
Negative charge does the opposite at the same settings, and there is no
polarity pin. Each capacitor is a number of 10 um x 10 um cap_mim_m3_1
units, and Rsh1, R2 and Rf2 are strings of res_high_po segments 0.35 um
wide (Rsh1 8 segments of 10.5 um, Rf2 10 of 10.5 um, R2 one of 10.86 um), so the
ratios that set the gain and the two time constants are ratios of drawn
units.

Ports
-----

========= ========= =====================================================
Port      Direction Description
========= ========= =====================================================
IN        input     detector pad, charge of either sign
BIASDECAY input     gate of Mf and Mpz, 0 V to VDD
SHDN      input     high puts the block in shutdown
OUTP      output    differential output, common mode VDD/2
OUTN      output    differential output, common mode VDD/2
VDD       supply    1.8 V
VSS       supply    ground, the substrate and every p+ guard ring
========= ========= =====================================================

csa_out, va, sha_out and ref_a are nets of the top cell, so benches probe
them as ``v(xdut.csa_out)`` and so on.

Signal levels
=============

The input device sets the DC level of IN, csa_out, va and sha_out, because
Mf, Mpz and Rsh1 carry no DC current and stage A's input device runs at the
CSA's current density. The table gives each node at rest and its largest
excursion after a +60 fC and a -60 fC pulse at 1 MOhm, from
``tclsh benches/study/swing.tcl``.

============== ========= ============== ============== ==============
Node           Corner    Rest           +60 fC         -60 fC
============== ========= ============== ============== ==============
IN             tt        0.506 V        +3.9 mV        -3.9 mV
csa_out        tt        0.506 V        -122.0 mV      +135.7 mV
va             tt        0.506 V        -23.5 mV       +20.4 mV
sha_out        tt        0.506 V        +168.6 mV      -172.0 mV
ref_a          tt        0.506 V        under 0.6 mV   under 0.6 mV
stage B inputs tt        0.543 V        +80.0 mV       -81.1 mV
OUTP           tt        0.898 V        +378.5 mV      -374.0 mV
OUTN           tt        0.897 V        -376.1 mV      +377.7 mV
IN             ss 85 C   0.504 V        +3.9 mV        -3.9 mV
csa_out        ss 85 C   0.504 V        -122.3 mV      +134.2 mV
sha_out        ss 85 C   0.504 V        +164.8 mV      -172.1 mV
OUTP           ss 85 C   0.898 V        +378.7 mV      -376.5 mV
IN             ff -40 C  0.518 V        +3.9 mV        -4.0 mV
csa_out        ff -40 C  0.518 V        -119.5 mV      +137.1 mV
sha_out        ff -40 C  0.518 V        +168.9 mV      -170.3 mV
OUTP           ff -40 C  0.900 V        +375.7 mV      -367.6 mV
============== ========= ============== ============== ==============

csa_out does not reach the 146 mV of 60 fC over Cf, because it rises in
about 20 ns while Mf already discharges Cf and va moves by up to 22 mV
before stage A takes the charge. The stage B inputs are the summing nodes of
R2 and Rf2 (the larger excursion of the two is given), whose common mode
moves with the signal.

``tclsh checks/pasa_levels.tcl`` holds every device of the signal path to
Vds - Vdsat of at least 50 mV over a transient with a +60 fC and a -60 fC
pulse at 1 MOhm, at tt, ss 85 C and ff -40 C, and every device of the bias
cell at the same corners and at the crossings ss -40 C (1.8 V) and ff 85 C
(1.62 V). Its last run on this schematic passed:

============================================ ========================= ============
Item                                         Least                     Where
============================================ ========================= ============
signal path, three locked corners            71.2 mV                   stage A pfet load, ss 85 C, +60 fC
signal path, crossings (printed, not judged) 45.7 mV                   CSA cascode, ff 85 C 1.62 V
bias cell, five corners                      123.6 mV                  VCASP sink, ff 85 C 1.62 V
stage A follower current, ff -40 C           20.7 uA (at least 5 uA)   after the -60 fC pulse
ref_a from an ideal source against replica   0.035% (at most 1%)       -10 fC, ff -40 C
============================================ ========================= ============

Charge-sensitive amplifier
==========================

A single nfet_01v8_lvt input device in common source drives an nfet cascode,
and a cascoded pfet current source is its load. The output is the cascode
node itself, so the loop has one dominant pole, set by Cf, Cpz and the
wiring on csa_out. Mf, an nfet_01v8 in its linear region between csa_out
and IN, discharges Cf with the time constant Rf Cf. The user sets Rf
through BIASDECAY.

====== ===================== ===== ===== ==== =====================================================================
Device Model                 W um  L um  m    Reason
====== ===================== ===== ===== ==== =====================================================================
XMin   nfet_01v8_lvt         10    0.5   80   800 um at 400 uA against 12 pF. The input-device study below picks the model.
XMcn   nfet_01v8_lvt         10    1.5   60   The long cascode multiplies the short input device's output resistance.
XMcp   pfet_01v8_lvt         10    1     16   Its lower threshold leaves the sink of its gate line room at every corner.
XMp    pfet_01v8_lvt         10    4     20   Long and at Vdsat 0.35 V to 0.52 V for a low gm. Its gate VBP sits near 0.7 V to 0.86 V.
XCf    cap_mim_m3_1          10    10    2    412.09 fF at typical passives, 60 fC gives 145.6 mV.
XMf    nfet_01v8             0.42  8     1    0.3 MOhm to 2.3 MOhm within the BIASDECAY range, 94 kOhm to 202 kOhm at VDD.
====== ===================== ===== ===== ==== =====================================================================

Every multi-finger device carries ``mult`` equal to ``m``, so that the kit's
mismatch model draws the spread of the whole device and not of one finger.

The pfet load and its cascode are lvt devices. A pfet_01v8 load of the same
size needs a Vsg of about 1.5 V, which put VBP at 0.14 V at ff 85 C and
1.62 V and left its bias sink no room, and the 0.15 um pfet_01v8 cascode
left VCASP at 33 mV at ss -40 C. With lvt devices VBP sits at 0.71 V to
0.86 V at the three corners (VDD less XMp's Vsg in the study below), and
``tclsh checks/pasa_levels.tcl`` finds at least 123 mV of headroom on every
device of the bias cell.

The CSA draws 379 uA at tt, 463 uA at ss 85 C and 290 uA at ff -40 C, the
current of the constant-gm reference times the ratio of XMp to its replica
(``tclsh benches/study/run.tcl``).

Input device
------------

We simulated the CSA with the input device as nfet_01v8 and as nfet_01v8_lvt
at the same size, with 12 pF on IN, the pole-zero load on csa_out and the
bias cell, using ``tclsh benches/study/run.tcl``. Mf is searched to 1 MOhm
at each corner. The ENC is that of the CSA and the bias cell behind an ideal
CR-RC with tau = 120 ns. The output noise density is weighted by the CR-RC
magnitude squared and integrated, and the result is divided by the peak
that the same CR-RC gives for one electron on IN, taken from a transient
with 1 fC.

========================== ============== ============== ============== ==============
Quantity                   ss 85 C        ss 85 C        ff -40 C       ff -40 C
                           nfet_01v8      nfet_01v8_lvt  nfet_01v8      nfet_01v8_lvt
========================== ============== ============== ============== ==============
DC level of IN             0.605 V        0.504 V        0.635 V        0.518 V
Drain current              462.9 uA       463.0 uA       289.7 uA       289.7 uA
gm                         8.29 mS        8.70 mS        7.29 mS        7.61 mS
ENC, CSA and bias          787 e-         603 e-         679 e-         482 e-
Share of the input         712 e-         502 e-         619 e-         394 e-
Its 1/f part               474 e-         28 e-          463 e-         22 e-
Share of XMp               175 e-         168 e-         153 e-         148 e-
Share of Mf                256 e-         256 e-         201 e-         200 e-
Share of the bias cell     124 e-         132 e-         118 e-         119 e-
========================== ============== ============== ============== ==============

The integral is the same to 0.1 e- over 10 Hz to 1 GHz, 1 Hz to 10 GHz and
0.01 Hz to 1 THz at every corner, so the band is wide enough. At tt the two
devices give 735 e- and 549 e-.

We chose nfet_01v8_lvt. Its 1/f noise adds 28 e- where that of nfet_01v8
adds 474 e- at ss 85 C, and its gm is 4% to 5% higher. The cost is a DC
level about 0.1 V lower, which leaves less room below csa_out for the
cascode.

``tests/csa_study.test`` runs the study and compares the share of Mf at tt
with 4kT/Rf entering at IN behind an ideal CSA and the CR-RC, the shaped
peak per electron with Q / (e Cf), and the share of XMp with its drain
noise referred to the input through the input device's gm, each against a
hand calculation. It also replaces the bias cell by noiseless sources at
its own operating point and holds the ENC that the CSA loses, in power,
within 10% of the bias cell's share.

Bias cell
=========

A constant-gm reference (MN2 four copies of MN1 over a res_high_po Rb of
17 um) sets 4.7 uA at tt, about 20% more at ss 85 C and 20% less at ff -40 C,
so the transconductance of every stage stays near its tt value. Its two
gate lines VPB (pfet_01v8 W 8 L 4) and VNB (nfet_01v8 W 4 L 4) feed the
current sources of stage B. The cell makes three more lines for the CSA and
stage A, and one for the followers.

- VBP comes from one finger of XMp, diode-connected, at 1:20 of XMp's
  current. Four nfet_01v8 of 0.42 um x 15 um in series, gates at VDD, and
  a pfet MOS capacitor of 1,000 um2 to VDD filter it. A plain resistor and
  capacitor bound the filter's own noise, and the filter is outside the
  reference's loop.
- VCASP is the drain level that XMp needs. A wide 0.35 um lvt pfet follows
  the unfiltered VBP node, so its source sits at VBP plus nearly one
  threshold, which holds XMp 0.12 V to 0.19 V above its Vdsat (the study's
  level table). A replica of
  XMcp at its density, hung from that source, gives VCASP, and a 30 um
  nfet filter with a pfet MOS capacitor takes out the noise of its sink.
- VCASN comes from a nfet_01v8 diode of low density under a replica of the
  lvt cascode. The threshold difference of the two device types holds the
  input device's drain near 0.17 V at every corner, filtered by
  two pfets and an nfet MOS capacitor, then buffered by an lvt follower of
  20 uA into a 36 kOhm res_high_po load. A capacitor on VCASN itself would
  let csa_out pull the cascode gate through its overlap capacitance, and
  the follower's low impedance keeps the gain.
- VNF is a wide nfet diode at the reference current, the gate of the
  followers' sinks and of the VCASP sink, which need a low Vdsat.

The bias cell's share of the CSA's ENC is 132 e- at ss 85 C (the study
above), against the 150 e- that the design review allows it.

Shutdown
--------

SHDN high turns the reference off (VPB to VDD, VNB and VNF to VSS) and
disables the start-up. Switches on the device side of the filters take the
XMp and XMcp gates to VDD and the XMcn gate to VSS, since a filtered gate
would hold its level for milliseconds. A switch across each filter resistor
is closed in shutdown and until a capacitor, reset by SHDN and charged from
the reference through two long pfets, crosses an inverter's threshold,
sized for about 20 us after SHDN falls. No pseudo-resistor is used. Stage B pulls OUTP and OUTN to VSS and opens its
VDD/2 divider in shutdown. The wake bench, which will measure all this and
hold csa_out near its level in shutdown, is not built yet.

As drawn, shutdown fails the 1 uA row: the VCASN follower conducts into the
switch on the XMcn gate for milliseconds after SHDN rises, and the settled
current at ff -40 C is above 1 uA. In a transient of the PASA's schematic
with SHDN rising from rest, the supply current at ff -40 C is still 74 uA
5 ms later (4.4 uA at tt, 0.39 uA at ss 85 C). At the operating point with
SHDN high it is 10.9 uA at ff -40 C, 8.1 uA of it through the follower
XMcnf, whose filtered gate sits at 0.48 V.

Stages after the CSA
====================

Pole-zero network
-----------------

Mpz is four copies of Mf between csa_out and va, with its gate on
BIASDECAY, and Cpz is four times Cf. va rests at the level of IN, so Mpz
sees the gate and drain-source voltages of Mf, and Mpz Cpz equals Rf Cf at
every BIASDECAY setting. The network hands stage A a charge of 4 Q.

Stage A and its replica
-----------------------

Stage A is a cascoded common-source amplifier at the CSA's current density
and a tenth of its size (80 um of nfet_01v8_lvt at 38 uA at tt), so va
rests at the CSA's input level. It has no pfet cascode, because its output
ob sits near 1 V, one follower threshold above sha_out, and XMp alone needs
0.5 V below VDD. An nfet_01v8_lvt follower of 240 um x 0.15 um, sunk by
twelve fingers on VNF, drives sha_out, Rsh1 and Csh1 back to va, and stage
B's R2. The follower is wide so that its low Vgs keeps ob low: the +60 fC
peak raises ob with sha_out by about 170 mV, and XMp keeps 71 mV above
its Vdsat at ss 85 C. A MOS capacitor on ob sets the loop's dominant pole, and the
replica has twice as much.

At rest Rsh1 carries no current, so sha_out sits at the input threshold of
XMin. The replica is stage A with its input tied to its output, a follower
of that threshold, so ref_a has the DC level and nearly the output
impedance of sha_out, and stage B's two arms see the same source. An
earlier replica held its input through its own copy of Rsh1 and Csh1, and
the noise of that copy reached the output through stage B with no CR
network after it, 232 e- of ENC at tt and 1 MOhm (noise bench on the cells
before this change).

Stage B
-------

A fully differential two-stage amplifier with a pfet_01v8_lvt input pair
(W 5 um, L 0.75 um, 56 fingers each side), degenerated nfet loads,
common-source output stages with Miller compensation through a res_high_po
segment, and a common-mode loop that compares the outputs, sensed by two
res_high_po strings, with a VDD/2 divider of res_xhigh_po and trims one of
the four units of the tail. sha_out feeds the summing node that OUTN closes,
through R2, and ref_a the one that OUTP closes, so a rising sha_out makes
V(OUTP) - V(OUTN) rise. The sense strings are res_high_po because ngspice
can settle a res_xhigh_po sense node at a false operating point of hundreds
of volts.

Peaking time
------------

The CSA's rise, stage A's loop and stage B's bandwidth each delay the peak.
Rsh1 Csh1 and Rf2 Cf2 are therefore shorter than 120 ns, and the pulse
peaks at 118.0 ns to 123.7 ns at the three corners (signoff run below). The
gain is split between stage A (Cpz over Csh1, 8 to 5 units) and stage B
(Rf2 over R2), and R2 is trimmed in length for a gain near 12.5 mV/fC. The
split is as far towards stage A as the headroom of stage A's pfet load
allows, because stage B's noise is referred to the input through stage A's
gain.

Benches
=======

Every bench instantiates the PASA with 12 pF from IN to VSS, 2 pF on each
output and VDD from {vdd}. BIASDECAY is set by Mf resistance:
``benches/rf_search.inc`` searches it at the bench's own corner and sample
until the .tf from the current into IN to V(csa_out, IN) reads rf_target
within 0.1%. It steps down from VDD by 0.25 V until the resistance passes
rf_target, never starting where Mf is off and the loop has no DC path, then
runs regula falsi on ln R with the Illinois step. The search runs at
reltol 1e-4, because below 1 MOhm Mf is near its threshold, where the 0.5 mV
that the default reltol allows on IN moves its resistance by more than 1%.
``tests/rf_search.test`` runs it on a stand-in whose ln R bends over the
whole range and holds every target to 0.1%, and a copy that stops at 1%
fails.

Pulse bench
-----------

``benches/pulse.sp`` searches BIASDECAY, prints ``biasdecay_v``, then runs
the train +10, -10, +30, -30, +60 and -60 fC (1 ns current pulses into IN,
spaced by the larger of 3 us and 8 Rf Cf) with a maximum step of 4 ns.

- ``gain_mv_fc`` is the peak of V(OUTP, OUTN) past its baseline at the start
  of the pulse, over the charge, at +10 fC and at -10 fC. The figure is the
  sign farther from the window's centre of 12.5 mV/fC, and each sign is
  printed as well.
- ``tpeak_ns`` is the time from the pulse's centre to the first zero
  crossing of the derivative after the half-peak crossing of the leading
  edge, at +10 fC and -10 fC, the one farther from 120 ns.
- ``lin_err_pct`` is the largest magnitude of the gain at 30 fC and 60 fC
  against the 10 fC gain of the same sign.
- ``undershoot_pct`` is the deepest excursion past the baseline after the
  peak, against that pulse's peak, the worst of the six pulses, and 0 when
  the response never crosses its baseline.
- ``idd_ma`` is the mean current from VDD over the train.

Decay bench
-----------

``benches/decay.sp`` is DC only. It prints ``rf_top_kohm``, the .tf
resistance between csa_out and IN with BIASDECAY at VDD, and ``span_mv``,
the BIASDECAY found for 300 kOhm less the one found for 2.3 MOhm.

Noise bench
-----------

``benches/noise.sp`` searches BIASDECAY, then finds the peak of
V(OUTP, OUTN) after a 1 fC pulse, a tenth of the smallest charge of the
pulse bench, which gives the gain per electron (``gain_uv_e``). A .noise
analysis of V(OUTP, OUTN) from 1 kHz to 10 GHz at 20 points a decade
follows, and ``enc_e`` is ngspice's integrated output noise over the gain
per electron. The control code is ``benches/noise_run.inc``.

The bench shows that the band is wide enough: ``enc_low_decade_pct`` and
``enc_high_decade_pct`` are what the lowest and the highest decade add to
ENC, and the run stops with an error if either is over 1%. On the PASA they
are at most 0.27% and 0.011% (signoff run below).

ngspice writes every device's integrated noise beside the total, and
``benches/noise_share.tcl``, run by signoff after each noise run, turns
them into each device's share in e- rms. It adds the parts of a device (the
channel, 1/f and its resistors, or a resistor's body and heads) in power,
prints a table of every device grouped by cell, and prints one figure a
cell (``share_csa_e`` and so on). It stops with an error when the shares do
not add up to the total in power within 0.5%, so a device that it misses
cannot go unseen.

Loop bench
----------

``benches/loop.sp`` searches BIASDECAY for 1 MOhm and runs an AC analysis
from 1 Hz to 1 GHz with 1 A into IN.

- ``csa_peak_db`` is the largest excess of csa_out over its ideal,
  Rdc / (1 + j w Rdc Cf), with Rdc the response at 1 Hz and Cf fitted where
  the response has fallen 3 dB, relative to 1 Hz.
- ``sha_peak_db`` is the largest excess of sha_out over csa_out above the
  ideal inverting stage, H0 (1 + j w tz) / (1 + j w tp). H0 is the ratio at
  1 Hz, and tz and tp are solved from the complex ratio at the frequency of
  its largest phase lead, well below stage A's bandwidth.

The fits take the ideal from the response itself, so no size of a cell is
repeated in the bench. Where the loop gain at the fitting frequency is only
tens, as in stage A, the fit takes part of the loop's own roll-off into tp
and the figure reads high. On a stand-in stage A with one pole and a loop
gain of about 40 at the fitting frequency the bench reads 0.50 dB where the
excess over the true network is 0.15 dB; the case is kept as a listed miss
in ``tests/misses``. On the PASA the stage A fit gives tp of 98.1 ns to
99.5 ns and tz of 415.0 ns to 415.8 ns (signoff run below).

Stage B loop bench
------------------

Stage B's common-mode loop has no port of its own to break, so
``benches/shb_loop.tcl`` runs as a signoff command on shaper_b's extracted
netlist. It moves the drain or source of every transistor on OUTP or OUTN
(the output devices and the shutdown switches) onto two new ports, and
``benches/shb_loop.sp`` joins each pair again through a 0 V source. The
bench feeds stage B from stage A and its replica and from the bias cell,
both as schematics, with ``cload`` on each output. Two AC runs from 1 kHz
to 10 GHz inject the same voltage in series with both outputs and then the
same current into both drive nodes, so only the common mode is excited, and
Middlebrook's combination of the two gives the loop gain with the loading
of both sides kept.

- ``cm_pm_deg`` is 180 degrees plus the loop's phase where its gain
  crosses 1, interpolated in log frequency. The run stops with an error
  when the loop gain is not above 1 and in negative feedback at 1 kHz, or
  crosses 1 more than once.
- ``cm_ugf_mhz`` is that crossing, and ``rest_outp_v`` and ``rest_outn_v``
  are the outputs at the operating point.

``tests/shb_loop_bench.test`` runs the deck on stand-ins with a
three-pole common-mode loop whose return ratio the test works out in
complex arithmetic, at 70 degrees, just below and just above 45 degrees,
and with no load. The bench meets the hand value within 0.01 degrees,
where the test allows 0.5. A loop in positive feedback and one below unity
gain fail the run, and two planted bugs, the voltage injection alone and a
current injection counted on one side, each fail. The break itself is
tested on the schematic (it moves XM2p, XM3p and XSp, and the same on the
OUTN side) and on netlists without the cell, its .ends, a port or a driver,
which it refuses.

Stand-ins
---------

``tests/pulse_bench.test`` and ``tests/decay_bench.test`` run the two
control scripts on 19 ideal stand-ins in ``tests/cases/`` and compare every
printed figure with an analytic hand calculation within 2%. The stand-ins
are an ideal CR-RC with equal time constants, the same with an output
nonlinearity that gives unequal gain errors at +60 fC and -60 fC in both
orders, one with its pole-zero resistor 50% high (5.16% undershoot and
111.05 ns at 1 MOhm by hand), and one just past each limit of each row for
one sign. Patched copies of the measure lines (max for min, a flipped sign,
the wrong edge, the nearer value for the farther, a baseline from the wrong
place) each fail the comparison. One of them is kept as a listed miss in
``tests/misses``: the ideal stand-in leaves +3e-5% past its baseline at the
4 ns step, so an undershoot measure without its clamp at 0 passes there. It
fails on the stand-in with its pole-zero resistor 50% low.

``tests/noise_bench.test`` runs the noise bench on ideal CR-RC stand-ins
whose only noise source is the feedback resistor, and holds ``enc_e``
within 2% of the hand value ENC^2 = (e^2 / 8) (4kT / R) tau (267.5 e- at
1 MOhm and 120 ns; the bench reads 267.3 e-), and the gain per electron
against Q / Cf times the mid-band gain over e. A stand-in with two unequal
feedback resistors holds each device's share against its hand value, so a
swap fails, and stand-ins with white noise reaching past 1 GHz hold the
band guard just above and just below 1%. The post script alone is run on
missing, garbled and incomplete files, which must fail. Two planted bugs,
the gain read at csa_out before the shaper and the sweep stopped at the
middle decade, each fail.

``tests/loop_bench.test`` runs the loop bench on stand-ins with two-pole
amplifiers in both loops, whose closed-loop responses the test works out in
complex arithmetic: no peaking, each loop just below and just above 1 dB,
and the two loops peaking by different amounts in both orders. Swapped,
doubled and missing figures fail, a stand-in without csa_out or sha_out
fails the run, and three planted bugs each fail.

CSA bench
---------

``benches/csa.sp`` holds the CSA's own rows, with the pole-zero load on
csa_out (va held at the DC level of IN by an ideal source) and the bias cell.

- ``gain_err_pct`` comes from one pulse of +10 fC and one of -10 fC, each in
  a transient of its own. In these transients BIASDECAY is 0 V, which turns
  Mf and Mpz off, and ideal resistors of rf_target from OUT to IN and of
  rf_target / 4 from OUT to va take their place. Each step is v + (1/tau)
  times the integral of v since the pulse, read 100 ns after it, with tau
  from samples at 100 ns and 200 ns. This is the charge that the loop has
  moved onto Cf and through the resistor, over Cf. It is compared with
  Q / Cf, where Cf is a separate pair of kit units measured in the AC run of
  the same simulation. The bench prints the error of each sign and, as the
  figure, the one farther from 0.
- ``peak_db`` is the largest excess of OUT over Rf parallel Cf in an AC run
  from 1 Hz to 1 GHz, relative to 1 Hz.
- ``rf_top_kohm`` is Mf with BIASDECAY at VDD.

We measure the gain with ideal resistors in place of Mf and Mpz because the
pole-zero network cancels whatever Mf does. Mpz is four copies of Mf at the
same gate and drain-source voltages, so the network passes on the charge
that the loop moves through the feedback. Mf itself does not decay as one
exponential. Its gate-channel charge of 21 fF to 25 fF is spread along the
8 um channel, and the kit's model gives it as a negative capacitance across
Cf of 3.6 fF or 5.6 fF at 300 kOhm and 1.6 fF or 5.1 fF at 2.3 MOhm,
depending on which end it takes as the source. The earlier bench read the
step from the decay of Mf and counted this charge as gain, and at 300 kOhm
the resistance of Mf also changes with the signal, because OUT is its
source for positive charge. On the earlier CSA at tt that bench read -1.76%
and +0.43% at 300 kOhm. With the ideal resistors the two signs differ by at
most 0.16 points at every corner and setting. The positive pulse has the
larger error, because the open-loop gain falls with OUT below rest.

The figure depends on rf_target, because the loop leaves less charge on IN
when OUT decays faster. ``tests/csa_bench.test`` holds the figure at tt on
the schematic within 0.3 points of two second methods: the charge into va
with Mf and Mpz in place at 300 kOhm, and the step read 1 us after the
pulse with BIASDECAY at 0.6 V and 1 G across Mf at 2.3 MOhm. It also runs
the control script on seven ideal stand-ins, one of which carries a channel
charge like that of Mf, and patched copies of the measure lines, among them
the step read with that channel charge left on, each of which fails.

Layout
======

``layout/csa.tcl`` draws the CSA with ratcsa into ``build/gds/csa.gds``.
Each MOSFET is one multi-finger strip with a dummy finger at each end (Mf
has none), one strip a row: the input device in its own p+ guard ring at
the bottom, then XMcn, Mf, XMcp and XMp, each pfet in its own n-well with an
n+ tap to VDD. Cf is a 4 x 3 array of 10 um units, the two Cf units in its
middle row and ten dummies tied to VSS around them. Every terminal leaves its
strip sideways in met2 to a vertical met3 spine of its net. IN and OUT have
no spines side by side, and the MIM units are contacted to met4 by one row
along one edge, because Magic's extraction counts met4 over met3 as
coupling even where the MIM lies between them.

============================ ===================================
Figure (signoff run)         Value
============================ ===================================
Area (bounding box)          11,320 um2
Wiring capacitance           751 fF
Between IN and OUT           5.24 fF (1.3% of Cf)
============================ ===================================

The bias cell, the pole-zero network and both shaping stages are laid out
too, each by its own script under ``layout/`` into ``build/gds/``, and each passes drc, lvs and
pex as a cell of ``signoff/pasa.toml``. ``make views`` renders every built
cell to ``doc/views/CELL.png`` with ``layout/views.py``, and the PNG files
there are its output.

- bias: the pfets (the current sources on VPB in one interdigitated strip,
  the MOS-resistor filters and the MOS capacitors to VDD) sit in one n-well
  ring on VDD above the nfets, which sit in one p+ guard ring on VSS. MN1
  and MN2 of the reference share one strip with the VBP sink, CCBBABBCC
  with dummies. Rb and Rcnf are res_high_po strings. Each net climbs in met3
  to a met4 trunk over the devices, and the met3 of VBP, VCASP and VCASN
  keeps 0.6 um from that of the switching nets.
- pz: the eight Cpz units fill the middle 2 x 4 of a 4 x 6 MIM array whose
  other units are dummies on VSS. Beside it stand the four copies of Mf that
  make Mpz, each drawn exactly as Mf in the CSA, with a dummy copy above and
  below, in a p+ guard ring. Each source goes straight onto the VA spine,
  the nearest to the devices.
- shaper_a: each device of stage A is interdigitated with its twin in the
  replica, with dummies (the input pair BBAAAABBBBAAAABB in its own p+ guard
  ring). Rsh1 is one res_high_po string of eight segments with its dummies
  on VSS, and Csh1 five MIM units in a ring of dummies, whose spines run
  down the cell's west edge so that VA stays within about 25 um of the
  string and the array.
- shaper_b: the input pair in common centroid, a 4 x 4 grid of 7-finger
  units in a ring of dummy units, inside an n-well ring and a p+ guard
  ring. Each dummy unit ties its gate, drain and source to its own n-well
  tap, so the dummies hang on VDD and not on tail, where they would put a
  pole inside the common-mode loop. The loads, output devices and common-mode devices are interdigitated
  with dummies, R2, Rf2, the load, nulling and sense resistors are
  res_high_po strings, the divider a res_xhigh_po string, and Cf2 and the
  Miller capacitors common-centroid MIM arrays with dummies. The cell is not
  mirrored about its middle, because the pair's and the arrays' terminal
  columns all lie on one side, so OUTP and OUTN see different wiring.

The fill is the bounding boxes of the cell's instances that hold a device,
a resistor or a capacitor, added up, over the cell's box
(``python3 layout/fill.py build/gds/CELL.gds``). The boxes are those of the
written GDS, dummies, taps and implants included, and rings and wiring are
left out. Area and wiring capacitance are the figures of the signoff run.

======== ========== ====== ==============
Cell     Area (um2) Fill   Wiring (fF)
======== ========== ====== ==============
csa      11,320     47.0%  751.1
bias     6,449      79.6%  954.5
pz       4,464      88.2%  126.4
shaper_a 6,994      82.4%  472.2
shaper_b 16,879     75.6%  1,507.6
======== ========== ====== ==============

The MIM arrays hold most of the boxes that count as filled in pz and
shaper_a, and within an array the spacing rules (capm.11, capm.2b) and the
ring of dummy units take much of the box, so these two figures read higher
than the share of the cell that the active units cover. The five cells
add up to 46,106 um2 before the top cell's routing, so the area row
(50,000 um2) leaves little for the PASA's own wiring and rings, and the
stretch row (25,000 um2) is out of reach with these cells.

Results
=======

Every figure below comes from ``signoff run signoff/pasa.toml``. The rows of
the PASA run on its schematic (the items ROW/schematic). The CSA's own rows
run on the netlists that Magic extracts from the CSA's and the bias cell's
layouts, and shb_cm_margin on stage B's. Passives are typical. BIASDECAY is searched for each
run.

=================== ========== ============ ============ ============ ===================
Figure              rf_target  tt           ss 85 C      ff -40 C     Row and limit
=================== ========== ============ ============ ============ ===================
gain_mv_fc          300 kOhm   12.62        12.69        12.46        gain, 10 to 15
gain_mv_fc          2.3 MOhm   12.54        12.58        12.41        gain, 10 to 15
tpeak_ns            300 kOhm   120.2        118.7        123.7        peaking, 102 to 138
tpeak_ns            2.3 MOhm   119.5        118.0        123.0        peaking, 102 to 138
lin_err_pct         300 kOhm   0.25         0.25         0.50         linearity, 5
lin_err_pct         2.3 MOhm   0.09         0.37         0.22         linearity, 5
undershoot_pct      300 kOhm   0.0004       0.0005       0.0003       undershoot, 3
undershoot_pct      2.3 MOhm   0            0.00004      0            undershoot, 3
idd_ma              both       0.738        0.901        0.566        supply, 1
enc_e               1 MOhm     605.6        667.0        528.6        enc, 1000
enc_e               2.3 MOhm   574.5        633.2        501.0        enc, 1000
enc_e               300 kOhm   726.6        797.3        637.0        enc_fast (stretch), 1000
csa_peak_db         1 MOhm     0.0012       0.0014       0.0011       csa_stability, 1
sha_peak_db         1 MOhm     0.41         0.39         0.44         sha_stability, 1
cm_pm_deg, 2 pF                63.9         62.7         65.5         shb_cm_margin, 45
cm_pm_deg, no load             74.8         73.8         76.7         shb_cm_margin, 45
rf_top_kohm                    143.0        202.0        93.9         rf_top, 300
span_mv                        279.5        388.9        191.9        rf_span, 100
biasdecay_v         300 kOhm   1.4594       1.5722       1.3944
biasdecay_v         1 MOhm     1.2495       1.2718       1.2552
biasdecay_v         2.3 MOhm   1.1799       1.1833       1.2025
gain_err_pct        300 kOhm   -0.84        -0.91        -0.92        csa_gain, -5 to 5
gain_err_pct        2.3 MOhm   -3.05        -3.39        -2.96        csa_gain, -5 to 5
peak_db             1 MOhm     0            0            0            csa_peaking, 1
rf_top_kohm (CSA)              142.0        200.5        93.4         csa_rf_top, 300
=================== ========== ============ ============ ============ ===================

Over 30 mismatch samples at tt and 1 MOhm the gain lies between 12.26 and
12.86 mV/fC, the peaking time between 117.7 ns and 122.3 ns, the linearity
error under 0.56%, the undershoot under 0.61%, the supply between 0.689 mA
and 0.788 mA, ENC between 594.9 e- and 613.4 e-, rf_top between
141.4 kOhm and 144.7 kOhm and the span between 279.3 mV and 279.8 mV.

Chain of the extracted cells
----------------------------

We ran the pulse bench's deck, as ``signoff sim signoff/pasa.toml pulse``
writes it, with the PASA's schematic top and the netlists of ``signoff
extract signoff/pasa.toml csa bias pz shaper_a shaper_b`` in place of the
five cells, with junction areas and wiring capacitance. Rest is V(OUTP)
and V(OUTN) before the first pulse, and over the last 1 us of every train
the outputs move by at most 20 uV.

========== ======== ============== ============== ======= ================
Corner     Mf       Gain +/-       Peaking +/-    Lin.    Rest OUTP/OUTN
                    (mV/fC)        (ns)           (%)     (V)
========== ======== ============== ============== ======= ================
tt         300 kOhm 12.52/12.53    125.8/125.9    0.29    0.8996/0.8955
tt         2.3 MOhm 12.38/12.38    125.4/125.2    0.08    0.8978/0.8973
ss 85 C    300 kOhm 12.60/12.61    124.3/124.2    0.23    0.8998/0.8948
ss 85 C    2.3 MOhm 12.43/12.43    123.9/123.6    0.29    0.8976/0.8970
ff -40 C   300 kOhm 12.36/12.36    129.6/129.8    0.63    0.9008/0.8969
ff -40 C   2.3 MOhm 12.25/12.24    129.2/129.0    0.10    0.8991/0.8986
========== ======== ============== ============== ======= ================

Over 30 mismatch samples at tt and 1 MOhm (the kit's mismatch switch and
seeds 1 to 30) the chain gives 12.25 to 12.72 mV/fC, 122.7 ns to 128.6 ns,
at most 0.52% linearity error, at most 0.80% undershoot and 0.634 mA to
0.730 mA. The extracted netlist has one instance a finger, so each finger
draws its own mismatch.

The same deck with the kit's resistors and capacitors both low or both
high, on the schematic and on this chain, at tt, ss 85 C and ff -40 C,
misses two rows. The peaking time falls to 88.9 ns to 98.9 ns with both low
and rises to 150.8 ns to 164.4 ns with both high, against 102 ns to
138 ns, and with both low at ss 85 C the supply reaches 1.188 mA on the
schematic and 1.081 mA on the chain. The gain stays between 10.76 and
14.50 mV/fC and the linearity error under 1.33% at all of them.

The planted faults are each caught: Cf of four units gives 6.46 mV/fC on the
gain row and -51.6% on csa_gain, and the pole-zero network without Mpz
gives 20.6% to 37.5% of undershoot.

Area, shutdown current and wake-up are not measured yet: the PASA's layout
and the wake bench are not built, and they stand in signoff/pending.

Noise
-----

The noise bench's share of each source at 1 MOhm, against the budget of
the plan (whose targets are at tt), in e- rms. A group's share is its
devices' shares added in power, from the device tables that
``benches/noise_share.tcl`` printed in the signoff run.

======================================== ====== ======== ======== ==========
Source                                   Target tt       ss 85 C  Before
======================================== ====== ======== ======== ==========
CSA input device XMin                    520    418.8    463.9    417.1
CSA pfet load XMp and its cascode XMcp   200    146.4    155.8    145.8
Mf                                       265    228.2    251.1    229.8
Mpz                                      135    114.8    126.5    115.6
Rsh1                                     215    205.6    224.4    226.3
Stage A, its replica and stage B         200    225.6    248.7    377.6
Bias cell                                        103.9    114.3    105.1
Rest of the CSA (XMcn)                           27.8     32.5     27.6
ENC                                      700    605.6    667.0    683.3
======================================== ====== ======== ======== ==========

The column Before is the same bench at tt on the cells as the chain issue
left them, with its own ENC of 683.3 e- at tt and 751.6 e- at ss 85 C. The
three largest sources at tt are the CSA's input device (418.8 e-), Mf
(228.2 e-) and the group of stage A, its replica and stage B (225.6 e-),
which is also the one source over its target. Within that group at tt,
R2 and Rf2 give 150.3 e-, stage B's devices 138.7 e-, stage A's devices
85.6 e- and the replica 41.6 e-. At 2.3 MOhm Mf and Mpz fall, and at
300 kOhm Mf (the CSA's share rises to 614.2 e- at tt) and Mpz (212.4 e-)
bring ENC to 726.6 e-.

We made three changes against the budget, and kept the first two. The
figures of each step come from the noise and pulse benches run on a
scratch copy of the cells with that step alone.

- The replica no longer copies Rsh1 and Csh1. Its copy's noise reached the
  output through stage B alone, 232 e- at tt. As a unity-gain follower the
  replica gives 41.6 e-, and ENC fell from 683.3 e- to 644.4 e- at tt.
- Gain moved from stage B to stage A by a factor of 1.2 (Csh1 from 6 units
  to 5, Rsh1 from 7 x 10 um to 8 x 10.5 um), and stage B's resistors were
  halved with Cf2 doubled (R2 one segment, Rf2 10 segments, Cf2 4 units).
  Rsh1 fell to 205.6 e- and the stage group to 225.6 e-, ENC to 605.6 e-.
  The stage A followers sink twelve fingers instead of nine to drive the
  lower R2, which costs 32 uA at ss 85 C, and are twice as wide to keep
  stage A's pfet load above its Vdsat with the larger swing.
- Doubling the current of stage B's first stage took its devices from
  138.8 e- to 123.2 e- at tt for 35 uA more at ss 85 C, and we left it out.

The group stays 26 e- over its target at tt. Stage A's gain cannot grow
further, because its pfet load keeps only 71 mV above Vdsat at the +60 fC
peak at ss 85 C, and the rest is the thermal noise of stage B's input pair
and loads and of R2, which more current or a lower R2 would buy with supply
current that the 1 mA row no longer leaves room for at ss 85 C.

Loop stability
--------------

The CSA does not peak above Rf parallel Cf (at most 0.0014 dB), which for
a second-order loop means a damping factor of at least 0.71, or a phase
margin above 65 degrees. Stage A reads 0.39 dB to 0.44 dB, which for a
second-order loop would be a damping factor of about 0.59 and a phase
margin near 59 degrees. That figure is mostly the fit described under the
loop bench, because stage A's loop gain at the fitting frequency is only
tens, and it bounds the peaking from above.

Stage B's common-mode loop on its extracted netlist has 62.7 to 65.5
degrees of phase margin with 2 pF on each output, crossing unity at
13.7 MHz to 15.4 MHz, and 73.8 to 76.7 degrees with no load. On the
schematic the same bench reads 67.1 to 69.6 degrees with 2 pF and 58.0 to
59.9 degrees with no load (``signoff sim signoff/pasa.toml shb_loop
--schematic``), where the outputs carry no wiring.

Run time
--------

One pulse run at 1 MOhm at tt on the PASA schematic, as signoff writes it,
takes 15.4 s to 15.9 s of CPU (ngspice on ``run.sp`` of a sample of
``signoff sim signoff/pasa.toml pulse --corner tt``). About half is the
BIASDECAY search and half the transient, and both are dominated by the
evaluation of the MOSFET models. The schematic has 90 MOSFET instances with
``m``, and an extracted netlist has one instance a finger, about 550 in all,
as the CSA's extraction (185 for its 177 fingers and their dummies) shows.
We therefore expect 80 s to 95 s for a pulse run on the extracted PASA,
four to five times the budget of 20 CPU s. Merging the parallel fingers of
the extracted netlist into instances with ``m`` and ``mult``, as the
schematic has them, would bring it back near the schematic's time.

A noise run at 1 MOhm at tt on the schematic takes 17.1 s of CPU with one
thread (ngspice on ``run.sp`` of that run's folder under
``build/signoff/pasa/spec/noise``). The BIASDECAY search is most of it, and
the .noise analysis itself takes about 2 s.
