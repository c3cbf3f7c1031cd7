Design review
=============

The design review of the plan, made before any design work, gave the ten findings below, and a review of the bias change after the CSA was built gave findings 11 to 16. Each row gives the failing case as the review stated it, how bad it is, the fix we carry, and the test or run that shows it. A finding whose test is not built yet says so, and its part stays in signoff/pending until it is.

Two later readings added cases: a second reading of the plan (case 6.1), and a review of the landed CSA by simulation, by a second simulation written apart from the benches, by a run of the README as a new user would, and by bugs planted in the project's own checks (cases 8.1 to 8.7).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 32

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 1
     - DC levels sit about 0.17 V lower than first planned. The 800 um input device needs a Vgs of 0.62 V to 0.65 V, so a follower in the CSA would leave under 0.2 V for the pfet load at -60 fC, and a pfet_01v8 pair in stage B would need its source above VDD.
     - breaks linearity at 60 fC
     - The CSA output is the cascode node, with no follower. Stage A has an nfet_01v8_lvt follower and stage B a pfet_01v8_lvt pair. Every signal-path device keeps Vds - Vdsat of at least 50 mV at the 60 fC peaks.
     - checks/pasa_levels.tcl with tests/pasa_levels.test: every XM device of the chain over a transient with +60 fC and -60 fC at tt, ss 85 C and ff -40 C. The least is 71.2 mV (stage A's pfet load at the +60 fC peak, ss 85 C). checks/csa_levels.tcl holds the CSA alone with csa_out 145.6 mV either side of rest (least 65.0 mV, XMcn, ss 85 C). The linearity row is met on the schematic (0.50% at most).
   * - 2
     - The ENC budget was about 300 e- short: 848 e- at 1 MOhm and 982 e- at 300 kOhm before the later stages were counted.
     - breaks ENC at 300 kOhm, risks it at 1 MOhm
     - N = 4, Csh1 doubled, a longer input device, long pfet loads, and a budget of about 700 e- at 1 MOhm. ENC at 300 kOhm is a stretch row.
     - benches/noise.sp with benches/noise_share.tcl prints ENC and each device's share for the whole chain. After the resizing of the noise issue, ENC at 1 MOhm is 605.6 e- at tt and 667.0 e- at ss 85 C (rows enc, enc_mc met on the schematic), and every source of the budget is within its target at tt except stage A, its replica and stage B together (225.6 e- against 200 e-), as the datasheet's budget table shows. tests/noise_bench.test holds the bench to the hand calculation of a CR-RC stand-in within 2%.
   * - 3
     - ngspice drops the temperature coefficient and the thermal noise of res_xhigh_po, whose body is a behavioural resistor, so a peaking-time miss in silicon would pass sign-off.
     - peaking breaks in silicon while sign-off passes
     - Rsh1, R2, Rf2 and the bias resistor are res_high_po. res_xhigh_po stays only in the VDD/2 divider, where the ratio cancels the TC and the noise is common mode.
     - tests/resistor_models.test runs one res_high_po and one res_xhigh_po at -40, 27 and 85 C against their cards. res_high_po follows its card within 1% and its noise is 4kTR; res_xhigh_po reads 147.30, 147.31 and 147.29 kOhm where its card moves by more than 5%, and its noise is below a tenth of 4kTR. The test fails if a later kit mends this, so the divider is looked at again.
   * - 4
     - Stage A as a scaled CSA is unstable (feedback factor 0.38) and its 2.4 uA follower cannot sink stage B's input current at -60 fC.
     - breaks gain and linearity for negative charge
     - Stage A compensated on its own by a MOS capacitor on its output, a follower of 24 fingers sunk by twelve fingers on VNF, R2 of one 10.86 um segment.
     - checks/pasa_levels.tcl: the follower keeps at least 20.7 uA through the -60 fC pulse at ff -40 C (limit 5 uA). The linearity row is met at -60 fC at every corner on the schematic. The loop bench's row sha_stability reads 0.39 dB to 0.44 dB on the schematic (limit 1 dB), a figure that its fit raises for a loop as slow as this one (tests/misses).
   * - 5
     - A diode-connected ref_a has 9.1 kOhm in series with R2, so the two arms of stage B differ in gain by 18% and its noise adds about 340 e-.
     - risks gain, breaks ENC
     - ref_a is driven by a replica of stage A with no input, closed to unity gain, so no copy of Rsh1 adds its noise to ref_a.
     - checks/pasa_levels.tcl: the +-10 fC gain with ref_a replaced by an ideal source at its own level agrees with the replica within 0.035% at tt, ss 85 C and ff -40 C (limit 1%). The noise bench gives the replica 41.6 e- at tt; with a copy of Rsh1 and Csh1 it gave 232 e-.
   * - 6
     - The CSA loop had no compensation. A follower driving Cf and Cpz put a second pole at 91 MHz, with 32 to 44 degrees of phase margin.
     - risks ringing and peaking time
     - No follower in the CSA. Cf, Cpz and the wiring on csa_out form the one dominant pole.
     - Row csa_peaking of signoff/pasa.toml on the extracted CSA at the three locked corners, 0 dB at each. The loop bench's row csa_stability on the whole chain's schematic reads 0.0011 dB to 0.0014 dB (limit 1 dB).
   * - 7
     - The CI budget did not close: about 92 CPU minutes for the benches alone.
     - risks the 60 minute limit
     - Corner rows at the two ends of the Mf range only, mismatch at 1 MOhm, spacing from rf_target, decay bench DC only, faults that rebuild only their own layout. A pulse run costs at most 20 CPU s on the extracted netlist.
     - A pulse run at 1 MOhm on the PASA schematic costs 15.4 s to 15.9 s of CPU. We expect 80 s to 95 s on the extracted netlist, whose fingers are separate instances, against the budget of 20 s. Open: the extracted netlist needs its parallel fingers merged before the PASA is laid out. The CI times are in the closing note of the chain issue.
   * - 8
     - The ideal CR-RC stand-in prints exactly 0 for linearity and undershoot, so a wrong measure line would pass.
     - risks every linearity and undershoot figure
     - Stand-ins with unequal errors in both orders and one with a pole-zero resistor 50% high, and patched measure lines that must fail.
     - tests/pulse_bench.test and tests/decay_bench.test: 19 stand-ins with analytic hand calculations, one just past each limit, and patched measure lines that each fail, but for one kept in tests/misses. tests/csa_bench.test does the same for the csa bench, tests/noise_bench.test and tests/loop_bench.test for the noise and loop benches. Not built yet: stand-ins of the wake bench (unbuilt:test:standins).
   * - 9
     - In shutdown IN drains to 0 V, and recharging it through Mf takes up to 194 us.
     - fails the wake_settle stretch row
     - Every DC path that drains IN opens in shutdown and csa_out is held near its level.
     - Not built yet: csa_out is not held in shutdown, and the wake bench is missing (unbuilt:bench:wake).
   * - 10
     - A fixed BIASDECAY voltage gives 7 MOhm at ff -40 C, so every corner would run a different Mf.
     - risks pulse spacing and the meaning of every row
     - Rows are set by Mf resistance. Each bench searches BIASDECAY for rf_target at its own corner and sample.
     - benches/rf_search.inc, included by the csa, pulse and decay benches, the study and the level check, and tested by tests/rf_search.test. The datasheet lists the BIASDECAY found at each corner.
   * - 11
     - VCASP from a fixed 0.7 V drop across XMp is 0.242 V at ss 85 C and 0.033 V at ss -40 C, and an nfet sink of 4/2 um at 40 uA on VBP is in triode at ss 85 C.
     - breaks the bias at the slow cold crossing
     - The CSA's load and its cascode are lvt pfets, so VBP sits at 0.71 V to 0.86 V. VCASP comes from a replica of XMcp hung from a wide follower of VBP, which holds XMp 0.12 V to 0.19 V above its Vdsat.
     - checks/pasa_levels.tcl judges every XM device of the bias cell at tt, ss 85 C, ff -40 C, ss -40 C and ff 85 C at 1.62 V. The least is 123.6 mV (the VCASP sink at ff 85 C, 1.62 V).
   * - 12
     - The CSA's ENC rested on ideal bias filtered by 1 uF, drawing 1.597 mA. A 1:10 VBP mirror with an nfet sink gave the CSA alone 1056 e- at ss 85 C.
     - breaks ENC and supply
     - The bias cell filters VBP and VCASP by plain MOS resistors and MOS capacitors and buffers a filtered VCASN. The csa bench, the study and the level check bias the CSA from it.
     - benches/study/run.tcl: the bias cell adds 132 e- at ss 85 C, and the CSA with it gives 603 e-. tests/csa_study.test holds the share under 150 e- and within 10% of the ENC lost when the bias cell is replaced by noiseless sources. The supply row is met on the schematic (0.901 mA at ss 85 C for the whole PASA).
   * - 13
     - A filtered VCASN lets OUT pull the cascode gate through XMcn's overlap; 1 pF there costs about 9% of charge gain.
     - breaks csa_gain and the gain row
     - VCASN is driven by a 20 uA follower whose gate is filtered, so the cascode gate sees a low impedance.
     - Row csa_gain on the extracted CSA biased by the extracted bias cell: -0.8% to -3.4% at the three corners (limit 5%).
   * - 14
     - The filter resistor's own 4kTR reaches IN, so a corner alone does not bound it.
     - risks ENC
     - Plain resistor and capacitor filters outside the reference's loop.
     - The study's bias share, 132 e- at ss 85 C, holds the filters' noise. The noise bench gives the bias cell 114.3 e- at ss 85 C and 1 MOhm for the whole chain.
   * - 15
     - A pseudo-resistor of 10 GOhm holds the gates off their levels for tens of ms after SHDN falls.
     - fails wake_settle
     - No pseudo-resistor. A switch across each filter resistor is closed in shutdown and until a capacitor charged from the reference crosses an inverter's threshold, about 20 us after SHDN falls.
     - Drawn in cells/bias.spice. Not built yet: the wake bench (unbuilt:bench:wake).
   * - 16
     - A filtered gate keeps its level for ms after the mirrors stop, so the CSA would keep drawing 400 uA in shutdown.
     - fails shutdown_current
     - Switches on the device side of the filters take the XMp and XMcp gates to VDD and the XMcn gate to VSS in shutdown.
     - Drawn in cells/bias.spice. Not built yet: the wake bench with idd_shdn_ua (unbuilt:bench:wake).

Cases from the later readings
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Case
     - Severity
     - What we did
     - State, and the test or run
   * - 6.1
     - One gain and one peaking figure stand for both charge signs. A bench that prints the smaller gain, the mean, or the positive pulse alone hides a miss of the other sign.
     - risks gain and peaking
     - The csa bench prints the error farther from zero. The pulse bench prints the gain farther from 12.5 mV/fC and the peaking time farther from 120 ns, each sign printed as well.
     - Fixed. Stand-ins with unequal values for the two signs in both orders, and one just past each limit (tests/csa_bench.test, tests/pulse_bench.test).
   * - 8.1
     - The pfet load leaves no room for the bias cell: VCASP 0.033 V at ss -40 C, VBP 0.14 V at ff 85 C and 1.62 V, an nfet sink on VBP in triode at ss 85 C.
     - breaks the bias at the crossings
     - The fix of finding 11, and the level check extended to every bias device at the corners and the two crossings.
     - Fixed. checks/pasa_levels.tcl and tests/pasa_levels.test, least 123.6 mV in the bias cell.
   * - 8.2
     - The ENC holds only with ideal, heavily filtered bias (1.597 mA, 1 uF on each gate).
     - breaks ENC and supply
     - The fixes of findings 12 to 16. The csa bench, the study and the level checks use the bias cell, and ideal bias stays only in the stand-ins.
     - Fixed for the CSA's own rows and the study (bias share 132 e- at ss 85 C). The shutdown parts wait for the wake bench (unbuilt:bench:wake). The chain's bias share is 114.3 e- at ss 85 C (noise bench).
   * - 8.3
     - The gain measure read better than a direct step, and its sign asymmetry was its own: Mf's gate-channel charge makes its decay differ from one exponential.
     - risks csa_gain
     - The cause is Mf's distributed channel charge, which the kit's model gives as a negative capacitance across Cf, and which the pole-zero network cancels. csa_gain now measures the charge the loop moves, with ideal resistors in place of Mf and Mpz.
     - Fixed, with the reason in the datasheet. tests/csa_bench.test holds the figure within 0.3 points of the charge into va at 300 kOhm and of a direct step at 2.3 MOhm, at tt on the schematic.
   * - 8.4
     - Planted bugs that no test caught: the level check exiting 0 after FAIL, its swing halved, the BIASDECAY search stopping at 1%, the covered helper never returning 0, the study reading XMcp's noise as XMp's share.
     - lets a broken check pass
     - The level check's swing is 60 fC over the kit's Cf (145.6 mV), measured in the same run. A test for each plant.
     - Fixed. tests/csa_levels.test (exit status and swing), tests/rf_search.test (a stand-in whose ln R bends, so a 1% stop lands 0.14% and 0.19% off), tests/helpers.test, and tests/csa_study.test, which holds XMp's share within 5% of its drain noise referred through the input device's gm.
   * - 8.5
     - Figures and sentences of the datasheet that no run showed: open-loop gains, the XMcp threshold, VBP of 0.24 V to 0.31 V, 12 fF per unit, the layout's effect on the gain, the 143 mV level, and later benches said to include rf_search.inc.
     - misleads the reader
     - The datasheet is rewritten so that each figure names the run that made it, and it says only what was run.
     - Fixed in doc/pasa.rst.
   * - 8.6
     - make test was silent for up to 98 s, printed no suite names, buried its summary in Magic's messages, had no way to run one suite, and the README asked for tcllib.
     - slows every user
     - The runner prints each suite and test, writes Magic's messages to build/test/magic.log and ends with the test summary and the sign-off verdict. signoff runs under script, so it prints each group as it ends. make test-suite SUITE=NAME runs one suite. The README's requirements match what .ci/run installs.
     - Fixed. tests/runner.test.
   * - 8.7
     - Rows of signoff/pending read wider or narrower than the gap.
     - misleads the reader
     - Each reason says what is missing: the PASA's layout, the noise, loop or wake bench, or a cell's layout.
     - Fixed in signoff/pending.
   * - 8.8
     - Stage B's extracted common-mode loop oscillated: ccpair tied 140 dummy fingers to tail.
     - breaks gain, peaking, linearity
     - Dummy units tie to their own body tap.
     - Fixed. Row shb_cm_margin: 62.7 to 65.5 degrees with 2 pF (limit 45).
