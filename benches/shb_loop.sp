shb_loop bench: common-mode loop of stage B, broken at OUTP and OUTN

* STAGE B UNDER TEST
* benches/shb_loop.tcl moves the drains of the output devices onto
* outp_drive and outn_drive, so the break sources below sit between the
* output stage and everything else on OUTP and OUTN.
Xdut sha ref outp outn shdn vpb vnb vdd 0 outp_drive outn_drive shaper_b_broken
Vdd vdd 0 {vdd}
Vshdn shdn 0 0
.param cload = 2p
Coutp outp 0 {cload}
Coutn outn 0 {cload}

* STAGE A, ITS REPLICA AND THE BIAS CELL
* Stage A holds va at its own level through Rsh1, as the CSA would.
Xsha va sha ref vbp vcasn vnf vdd 0 shaper_a
Xbias shdn vbp vcasp vcasn vpb vnb vnf vdd 0 bias
.include cells/shaper_a.spice
.include cells/bias.spice

* LOOP BREAK
* The same injection on both sides excites the common mode alone.
Vbreakp outp outp_drive dc 0 ac 0
Vbreakn outn outn_drive dc 0 ac 0
Iinjectp 0 outp_drive dc 0 ac 0
Iinjectn 0 outn_drive dc 0 ac 0

.control
op
let rest_outp = v(outp)
let rest_outn = v(outn)
echo "rest_outp_v = $&rest_outp"
echo "rest_outn_v = $&rest_outn"

* VOLTAGE INJECTION
* tv is the ratio of the common-mode voltage that returns on the drive side
* to the one on the load side.
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = 1
ac dec 50 1k 10g
let tv = -(v(outp_drive) + v(outn_drive)) / (v(outp) + v(outn))

* CURRENT INJECTION
* ti is the ratio of the current that the output stage takes to the current
* into the load side.
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
ac dec 50 1k 10g
let load = -(i(vbreakp) + i(vbreakn))
let ti = (2 - load) / load

* RETURN RATIO
* Middlebrook's combination of the two injections gives the loop gain with
* the loading of both sides kept.
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)
wrdata shb_loop.txt loop_mag loop_phase
.endc
.end
