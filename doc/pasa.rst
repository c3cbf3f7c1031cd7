==============
PASA datasheet
==============

Charge-sensitive amplifier
==========================

The CSA is the first stage of the PASA. It integrates the charge from a
detector pad on a feedback capacitor Cf and hands the step to the pole-zero
network. A single nfet_01v8_lvt input device in common source drives an nfet
cascode, and a cascoded pfet current source is its load. The output OUT is
the cascode node itself, so the loop has one dominant pole, set by Cf, Cpz
and the wiring on OUT. Mf, an nfet_01v8 in its linear region between OUT and
IN, discharges Cf with the time constant Rf Cf. The user sets Rf through the
gate voltage BIASDECAY.

The cell is ``cells/csa.spice``. Mf and Cf carry no DC current, so IN and OUT
rest at the gate voltage of the input device at 400 uA (0.508 V at tt,
0.496 V at ss 85 C and 0.530 V at ff -40 C). Positive charge moves OUT down
and negative charge moves it up, by 146 mV at 60 fC with the kit's 412 fF.
The level check below holds OUT at the plan's 143 mV.

Ports
-----

========= ========= =====================================================
Port      Direction Description
========= ========= =====================================================
IN        input     detector pad, charge of either sign
OUT       output    cascode node, to Cpz and Mpz of the pole-zero network
BIASDECAY input     gate of Mf, 0 V to VDD
VBP       bias      gate of the pfet current source
VCASP     bias      gate of the pfet cascode
VCASN     bias      gate of the nfet cascode
VDD       supply    1.8 V, also the bodies of the pfets
VSS       supply    ground and the one substrate net, bodies of the nfets
========= ========= =====================================================

Devices
-------

Every MOSFET is written as one finger width W, its length L and the finger
count m, and the layout draws it as one multi-finger strip.

====== ===================== ===== ===== ==== ===========================================================
Device Model                 W um  L um  m    Reason
====== ===================== ===== ===== ==== ===========================================================
XMin   nfet_01v8_lvt         10    0.5   80   800 um at 400 uA against 12 pF. The input-device study below picks the model.
XMcn   nfet_01v8             10    0.5   40   Vdsat of 57 mV to 88 mV, so it keeps headroom with OUT 143 mV below rest.
XMcp   pfet_01v8             10    0.15  16   The 0.15 um bin has a threshold near 0.8 V against 1.05 V to 1.1 V at 0.25 um and
                                              above, which keeps VCASP 0.20 V to 0.24 V above ground with 0.7 V across XMp.
XMp    pfet_01v8             10    4     20   Long and at Vdsat 0.36 V to 0.45 V, so gm is 1.6 mS against 8.6 mS of the
                                              input device. It adds 165 e- at tt and 198 e- at ss 85 C (budget 200 e-).
XCf    cap_mim_m3_1          10    10    2    412.09 fF at typical passives, 60 fC gives 146 mV.
XMf    nfet_01v8             0.42  8     1    0.3 MOhm to 2.3 MOhm within the BIASDECAY range, 96 kOhm to 199 kOhm at VDD.
====== ===================== ===== ===== ==== ===========================================================

The short pfet cascode has an intrinsic gain of only 5 to 11, and the input
device has an output resistance of about 4 kOhm at its Vds of 0.17 V. The
open-loop gain, estimated from the operating point as gm of the input device
times the two cascoded resistances in parallel, is 2100 at tt, 1780 at
ss 85 C and 2350 at ff -40 C. Against a feedback factor of 0.029 this costs
about 2% of charge gain.

Bias used by the benches
------------------------

Until the bias cell exists, the benches (``benches/csa_fixture.inc``) bias the
CSA with replicas of XMp, XMcp and XMcn, each at 400 uA from an ideal source
and decoupled by 1 uF so that their own noise stays off the pins.

- VBP comes from a diode-connected copy of XMp, 0.24 V to 0.31 V over the
  corners. A bias cell that sinks this current needs its nfet to work with
  about 0.24 V across it at ff -40 C.
- VCASP comes from a diode-connected copy of XMcp whose source is held 0.7 V
  below VDD, which sets Vds of XMp to 0.65 V to 0.68 V.
- VCASN comes from a diode-connected copy of XMcn whose source is held at
  0.17 V, which sets the drain of the input device at 0.167 V at rest.
  This value shares the headroom between XMin and XMcn at ss 85 C, where the
  two are tightest.

Input device
============

We simulated the CSA with the input device as nfet_01v8 and as nfet_01v8_lvt
at the same size and current, with 12 pF on IN, the pole-zero load on OUT and
the bench bias above. Mf is searched to 1 MOhm at each corner. The ENC is that
of the CSA alone behind an ideal CR-RC with tau = 120 ns. The output noise
density of OUT is weighted by the CR-RC magnitude squared and integrated, and
the result is divided by the peak that the same CR-RC gives for one electron
on IN, taken from a transient with 1 fC. The Mf decay of 412 ns lowers that
peak by 18% against Q / (e Cf), and it does so for both devices alike.

========================== ============== ============== ============== ==============
Quantity                   ss 85 C        ss 85 C        ff -40 C       ff -40 C
                           nfet_01v8      nfet_01v8_lvt  nfet_01v8      nfet_01v8_lvt
========================== ============== ============== ============== ==============
DC level of IN             0.597 V        0.496 V        0.648 V        0.530 V
Drain current              396.7 uA       396.8 uA       397.0 uA       397.1 uA
gm                         7.20 mS        7.56 mS        9.68 mS        10.09 mS
gm/Id                      18.2 /V        19.1 /V        24.4 /V        25.4 /V
Vdsat                      72.7 mV        73.8 mV        47.1 mV        48.7 mV
Gate capacitance           1.83 pF        1.77 pF        1.93 pF        1.85 pF
XMin, OUT -143 / +143 mV   93.4 / 97.4    90.2 / 95.3    119.1 / 123.1  116.1 / 121.0
XMcn, OUT -143 / +143 mV   199.7 / 483.8  99.5 / 383.2   280.0 / 564.0  163.4 / 446.8
XMcp, OUT -143 / +143 mV   520.9 / 256.9  614.3 / 350.2  535.8 / 296.2  634.3 / 394.7
XMp, OUT -143 / +143 mV    229.5 / 205.9  237.6 / 214.4  294.1 / 249.2  312.4 / 267.7
ENC, CSA alone             805 e-         622 e-         641 e-         432 e-
Share of the input         734 e-         530 e-         593 e-         357 e-
Its 1/f part               477 e-         28 e-          460 e-         23 e-
Share of XMp               205 e-         198 e-         139 e-         134 e-
Share of Mf                256 e-         256 e-         200 e-         200 e-
Share of the nfet XMcn     36 e-          43 e-          25 e-          30 e-
========================== ============== ============== ============== ==============

The XM rows give Vds - Vdsat in mV with OUT 143 mV below and above rest.
Both devices use the same bench bias, which is set for the nfet_01v8_lvt.

The integral is the same to 0.1 e- over 10 Hz to 1 GHz, 1 Hz to 10 GHz and
0.01 Hz to 1 THz at every corner, so the band is wide enough. At tt the two
devices give 723 e- and 534 e-.

We chose nfet_01v8_lvt. Its 1/f noise adds 28 e- where that of nfet_01v8
adds 477 e- at ss 85 C, and its gm is 4% to 5% higher. The CSA alone falls
from 805 e- to 622 e- at ss 85 C, and the input device alone from 734 e- to
530 e-, close to its budget of 520 e-. The cost is a DC level about 0.1 V
lower, which leaves less room below OUT for the nfet cascode. With the drain
of the input device at 0.17 V and XMcn at 40 fingers, both devices keep at
least 90 mV at every corner.

``tests/csa_study.test`` runs the study and compares the share of Mf at tt
with a hand calculation, 4kT/Rf entering at IN behind an ideal CSA and the
CR-RC, within 15%, and the shaped peak per electron within 5%. The hand
calculation gives 247 e- and 0.1199 uV against 231.6 e- and 0.1172 uV from
the study.

The study deck is ``benches/study/csa_study.sp``. ``benches/study/run.tcl``
joins it with the kit models of each corner and the cell with either input
device, runs the decks under ``build/study/``, runs the level check on the
same cells and prints the numbers above::

    tclsh benches/study/run.tcl

Signal levels
=============

``checks/csa_levels.tcl`` runs the schematic at tt, ss 85 C and ff -40 C. It
holds OUT at rest and 143 mV above and below rest with a DC current into IN
through Mf, swept from zero with BIASDECAY at VDD, and reads Vds and Vdsat of
every signal-path device where OUT crosses each level. It exits non-zero when
the least is below 50 mV or when any value cannot be read::

    tclsh checks/csa_levels.tcl

======== ============ ============ ============ ============
Corner   XMin         XMcn         XMcp         XMp
======== ============ ============ ============ ============
tt       102.3 mV     125.5 mV     369.7 mV     240.7 mV
ss 85 C  90.2 mV      99.5 mV      350.2 mV     214.4 mV
ff -40 C 116.1 mV     163.4 mV     394.7 mV     267.7 mV
======== ============ ============ ============ ============

Each entry is the least Vds - Vdsat of the device over the three levels. The
nfet devices are tightest with OUT below rest (positive charge), and the
pfets with OUT above it. The least of all is 90.2 mV, at XMin at ss 85 C.

CSA bench
=========

``benches/csa.sp`` instantiates the CSA with 12 pF from IN to VSS and the
pole-zero load on OUT (Cpz of 8 units to va and Mpz as 4 copies of Mf with
its gate on BIASDECAY). va is held at the DC level of IN by an ideal source
that follows IN through a 1 G, 1 F low pass. The bench first reads Mf with
BIASDECAY at VDD, then searches BIASDECAY for rf_target with
``benches/rf_search.inc``, which later benches include as well. The search
bisects BIASDECAY between 0 V and VDD for at most 40 steps, reads the
resistance between OUT and IN from a .tf against the current source into IN,
and fails the run when it ends more than 0.1% from rf_target.

- ``gain_err_pct`` comes from one pulse of +10 fC and one of -10 fC. Each
  step is v + (1/tau) times the integral of v since the pulse, read 100 ns
  after it, with tau from samples at 100 ns and 200 ns. After the rise this
  is the DC transresistance times the decay rate, which is Q / Cf when the
  rise is short against Rf Cf. It is compared with Q / Cf, where Cf is a
  separate pair of kit units measured in the AC run of the same simulation.
  The bench prints the error of each sign and, as the figure, the one
  farther from 0, so a miss of either sign shows.
- ``peak_db`` is the largest excess of OUT over Rf parallel Cf in an AC run
  from 1 Hz to 1 GHz, with 12 pF on IN and the current source into IN. Rf is
  the response at 1 Hz and Cf the reference pair, and the excess is taken
  relative to 1 Hz, so it is 0 at the lowest frequency and never negative.
  We use the kit's Cf rather than the response at high frequency, so that
  wiring capacitance from OUT to IN lowers the response and cannot hide a
  peak.
- ``rf_top_kohm`` is Mf with BIASDECAY at VDD.

``tests/csa_bench.test`` runs this control script on six ideal stand-ins in
``tests/cases/`` (an ideal integrator with a second pole, ideal Cf, an Rf set
by BIASDECAY and an output gain that differs for the two signs) and compares
every printed figure with a hand calculation of the loop within 2%. One of
them rises in 10 ns against 412 ns of decay, where the hand calculation of
the step is the DC transresistance times the slow pole's rate. It also
runs patched copies of the measure lines and a target that Mf cannot reach,
and each of those fails.

Layout
======

``layout/csa.tcl`` draws the cell with ratcsa into ``build/gds/csa.gds``.
Each MOSFET is one multi-finger strip with a dummy finger at each end (Mf
has none), one strip a row: the input device in its own p+ guard ring at
the bottom, then XMcn, Mf, XMcp and XMp, each pfet in its own n-well with an
n+ tap to VDD. Cf is a 4 x 3 array of 10 um units, the two Cf units in its
middle row and ten dummies tied to VSS around them. Every terminal leaves its
strip sideways in met2 to a vertical met3 spine of its net, in a channel on
the west side (OUT, X, Y, VCASN, VCASP, VBP, IN, VSS from the devices out)
and one on the east side (VSS, VDD, BIASDECAY). Each port is labelled on the
top end of its spine.

IN and OUT have no spines side by side, because every femtofarad between
them adds to Cf. The MIM units are contacted to met4 by one row along one
edge, since Magic's extraction counts met4 over met3 as coupling even where
the MIM lies between them. A unit whose plate was all met4 gave 12 fF of
such coupling, and the first layout had 32 fF between IN and OUT, 7.8% of
Cf. Now the extracted netlist has 5.2 fF between IN and OUT (1.3% of Cf),
and 640 fF of wiring capacitance in all.

============================ ===================================
Figure                       Value
============================ ===================================
Area (bounding box)          10,343 um2
Wiring capacitance           640 fF
Between IN and OUT           5.2 fF
============================ ===================================

Results
=======

Each figure comes from ``signoff run signoff/pasa.toml``, which simulates the
netlist that Magic extracts from the layout, at typical passives. The
schematic figures come from ``signoff sim signoff/pasa.toml csa --schematic
--corner CORNER --at rf_target=300e3,2.3e6``.

=================== ========== ========== ============ ============ ============ =================
Figure              rf_target  Netlist    tt           ss 85 C      ff -40 C     Row and limit
=================== ========== ========== ============ ============ ============ =================
gain_err_pct        300 kOhm   extracted  -2.63 %      -2.52 %      -3.12 %      csa_gain, -5 to 5
gain_err_pct        2.3 MOhm   extracted  -3.23 %      -3.67 %      -2.87 %      csa_gain, -5 to 5
gain_err_pct        300 kOhm   schematic  -1.76 %      -1.72 %      -2.19 %
gain_err_pct        2.3 MOhm   schematic  -1.98 %      -2.43 %      -1.62 %
peak_db             1 MOhm     extracted  0 dB         0 dB         0 dB         csa_peaking, 1
rf_top_kohm                    extracted  143.5 kOhm   199.4 kOhm   96.1 kOhm    csa_rf_top, 300
biasdecay_v         300 kOhm   extracted  1.4616 V     1.5627 V     1.4084 V
biasdecay_v         1 MOhm     extracted  1.2520 V     1.2626 V     1.2694 V
biasdecay_v         2.3 MOhm   extracted  1.1825 V     1.1740 V     1.2166 V
=================== ========== ========== ============ ============ ============ =================

The positive pulse has the larger error at every point. The layout moves the
gain by about 1.3 points against the schematic, the share of the wiring
between IN and OUT, and the open-loop gain of about 2000 costs the rest.

The first version of the bench extrapolated the Mf decay alone back to the
pulse. On the schematic at tt that read 9.4% at 300 kOhm and -0.8% at
2.3 MOhm, because the closed-loop rise of about 10 ns is not short against
the 122 ns decay at 300 kOhm. The step now counts the charge that has left
through Mf as well, and the two settings agree within 0.8 points at every
corner.
