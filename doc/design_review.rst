Design review
=============

The design review of the plan, made before any design work, gave the ten findings below. Each row gives the failing case as the review stated it, how bad it is, the fix we carry, and the test or run that shows it. A finding whose test is not built yet says so, and its part stays in signoff/pending until it is.

A second reading of the plan added the cases at the end of the table. They were found by reading alone, and each one lists what we simulated to confirm or refute it.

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
     - CSA: checks/csa_levels.tcl with tests/csa_levels.test, at tt, ss 85 C and ff -40 C with csa_out 143 mV either side of rest. The least is 90.2 mV (input device, ss 85 C). The check of the rest of the chain is not built yet (unbuilt:check:levels).
   * - 2
     - The ENC budget was about 300 e- short: 848 e- at 1 MOhm and 982 e- at 300 kOhm before the later stages were counted.
     - breaks ENC at 300 kOhm, risks it at 1 MOhm
     - N = 4, Csh1 doubled, a longer input device, long pfet loads, and a budget of about 700 e- at 1 MOhm. ENC at 300 kOhm is a stretch row.
     - The input-device study of the CSA alone is in the datasheet: nfet_01v8_lvt gives 622 e- for the CSA alone at ss 85 C against 805 e- for nfet_01v8. The noise bench with each device's share is not built yet (unbuilt:bench:noise).
   * - 3
     - ngspice drops the temperature coefficient and the thermal noise of res_xhigh_po, whose body is a behavioural resistor, so a peaking-time miss in silicon would pass sign-off.
     - peaking breaks in silicon while sign-off passes
     - Rsh1, R2, Rf2 and the bias resistor are res_high_po. res_xhigh_po stays only in the VDD/2 divider, where the ratio cancels the TC.
     - Not built yet: the kit test of both resistors at three temperatures (unbuilt:test:resistor_models). The CSA has no resistor.
   * - 4
     - Stage A as a scaled CSA is unstable (feedback factor 0.38) and its 2.4 uA follower cannot sink stage B's input current at -60 fC.
     - breaks gain and linearity for negative charge
     - Stage A compensated on its own, a follower of at least 20 uA, R2 large enough to keep the follower's load under a quarter of its bias.
     - Not built yet: loop bench row sha_stability and the pulse bench at -60 fC, ff -40 C.
   * - 5
     - A diode-connected ref_a has 9.1 kOhm in series with R2, so the two arms of stage B differ in gain by 18% and its noise adds about 340 e-.
     - risks gain, breaks ENC
     - ref_a is driven by a replica of stage A with no input.
     - Not built yet: the +-10 fC gain with an ideal ref_a against the replica, within 1%.
   * - 6
     - The CSA loop had no compensation. A follower driving Cf and Cpz put a second pole at 91 MHz, with 32 to 44 degrees of phase margin.
     - risks ringing and peaking time
     - No follower in the CSA. Cf, Cpz and the wiring on csa_out form the one dominant pole.
     - CSA: row csa_peaking of signoff/pasa.toml (closed-loop peaking of csa_out at most 1 dB) on the extracted CSA at the three locked corners, 0 dB at each. The loop bench of the whole chain is not built yet (unbuilt:bench:loop).
   * - 7
     - The CI budget did not close: about 92 CPU minutes for the benches alone.
     - risks the 60 minute limit
     - Corner rows at the two ends of the Mf range only, mismatch at 1 MOhm, spacing from rf_target, decay bench DC only, faults that rebuild only their own layout.
     - With the CSA alone, .ci/run took 109 s on 8 cores and 175 s on 2 cores (taskset), whose sign-off groups took drc 12 s, lvs 3 s, pex 3 s, spec 86 s and faults 53 s. The 20 CPU s budget of a pulse run waits for the pulse bench.
   * - 8
     - The ideal CR-RC stand-in prints exactly 0 for linearity and undershoot, so a wrong measure line would pass.
     - risks every linearity and undershoot figure
     - Stand-ins with unequal errors in both orders and one with a pole-zero resistor 50% high, and patched measure lines that must fail.
     - CSA bench: six stand-ins in tests/cases/ and tests/csa_bench.test, with unequal errors for the two signs in both orders, one just past each gain limit, one just over 1 dB of peaking and one with a 10 ns rise. Patched measure lines each fail. The pulse-bench stand-ins are not built yet (unbuilt:test:standins).
   * - 9
     - In shutdown IN drains to 0 V, and recharging it through Mf takes up to 194 us.
     - fails the wake_settle stretch row
     - Every DC path that drains IN opens in shutdown and csa_out is held near its level.
     - Not built yet: the wake bench (unbuilt:bench:wake).
   * - 10
     - A fixed BIASDECAY voltage gives 7 MOhm at ff -40 C, so every corner would run a different Mf.
     - risks pulse spacing and the meaning of every row
     - Rows are set by Mf resistance. Each bench searches BIASDECAY for rf_target at its own corner and sample.
     - The csa bench searches BIASDECAY with .tf (benches/rf_search.inc) and prints the voltage found. The datasheet lists it at each corner. The later benches include the same file.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - What we did
     - State
   * - 6.1
     - One gain and one peaking figure stand for both charge signs. A bench that prints the smaller gain, the mean, or the positive pulse alone hides a miss of the other sign.
     - The csa bench measures +10 fC and -10 fC and prints the error farther from zero, with its sign. Stand-ins with unequal errors in both orders, one just past each limit, are in tests/cases/.
     - Handled in the csa bench. The pulse bench is not built yet, and its rows gain and peaking must take the value farther from the window's centre (12.5 mV/fC and 120 ns).
