* BOORZA sampler, full-scale tone near 40 MHz from a 50 ohm source
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ladder.spice
.include ../ip/bias.spice
.include ../ip/clock_gen.spice
.include ../ip/caps.spice
.include ../ip/sampler.spice

.param vdd=1.2 vcm=0.6 vref=0.4 fclk=100e6 rsource=50 ibias=20e-6
* 25 cycles in 64 samples, after 8 conversions to settle the clock and the previous levels
.param cycles=25 samples=64 warmup=8
.param ftone={cycles/samples*fclk} amplitude={vref/2} tperiod={1/fclk}
.param tend={(warmup + samples + 0.6)*tperiod}
.options method=gear reltol=1e-4
.tran 10p {tend} 0 10p

* supply, reference and bias as in the stage fixture
VVDD vdd 0 {vdd}
VREFP refp_s 0 {vcm + vref/2}
VREFN refn_s 0 {vcm - vref/2}
RREFP refp_s refp 10
RREFN refn_s refn 10
CREFP refp 0 100p
CREFN refn 0 100p
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg
XBIAS ibias vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 bias

* clock through 50 ohm with 50 ps edges, high at first
VCLK clk_s 0 pulse({vdd} 0 {0.5*tperiod} 50p 50p {0.5*tperiod - 50p} {tperiod})
RCLK clk_s clk 50

* tone from a 50 ohm source on each side
VINP inp_s 0 sin({vcm} {amplitude/2} {ftone})
VINN inn_s 0 sin({vcm} {-amplitude/2} {ftone})
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}

* blocks under test
XCLK clk phi1 phi1e phi2 preset strobe1 vdd 0 clock_gen
XLAD refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vcmx 0 ladder
XSAMP inp inn refp refn vcmx xp xn bspa bspb bsna bsnb bap ban outp outn phi1 phi1e phi2 dh dl dz vdd 0 sampler
XCAPS xp xn bspa bspb bsna bsnb bap ban 0 caps

* wire and detector loads as in the stage
CXP xp 0 51f
CXN xn 0 49f
CXX xp xn 9f
CWBSPA bspa 0 5f
CWBSPB bspb 0 5f
CWBSNA bsna 0 5f
CWBSNB bsnb 0 5f
CWBAP bap 0 30f
CWBAN ban 0 31f
CWPHI1 phi1 0 30f
CWPHI2 phi2 0 40f

* stage emulation in PHI2
* Conversion k is sampled about 5.1 ns into period k. Its code and residue 2 Vin - D Vref take over
* 6 ns into the period with 50 ps edges, after PHI2 has risen, and the residue holds until the next
* conversion's does, so each PHI1 starts from the levels the stage would have left. The code is one-hot
* as the sub-ADC gives it, on only while PHI2 is high and not before 6 ns into the period, because a
* code edge before PHI2 kicks the C_S bottom plates through the decode gates and would move the
* voltages the post script reads. The emulated sampling time need not be exact, because the post script
* reads the levels the bottom plates really held. OUT comes through 200 ohm, so the C_A plates reach
* the residue early in PHI2, as they do in the stage.
.param tsample=5.1n tswitch=6n tedge=50p vout={vdd/2} rout=200 twindow=5n
.func tone(k) {amplitude*sin(2*pi*ftone*(k*tperiod + tsample))}
.func code(k) {(tone(k) > vref/4 ? 1 : 0) - (tone(k) < -vref/4 ? 1 : 0)}
.func residue(k) {2*tone(k) - code(k)*vref}
.func index(t) {floor((t - tswitch)/tperiod)}
.func blend(t) {min(max((t - tswitch - index(t)*tperiod)/tedge, 0), 1)}
.func window(t) {(t - tswitch - index(t)*tperiod < twindow ? 1 : 0)*blend(t)}
BDH dh 0 v = {vdd*(code(index(time)) > 0.5 ? 1 : 0)*window(time)*(v(phi2) > vdd/2 ? 1 : 0)}
BDL dl 0 v = {vdd*(code(index(time)) < -0.5 ? 1 : 0)*window(time)*(v(phi2) > vdd/2 ? 1 : 0)}
BDZ dz 0 v = {vdd*(abs(code(index(time))) < 0.5 ? 1 : 0)*window(time)*(v(phi2) > vdd/2 ? 1 : 0)}
BRES res_s 0 v = {residue(index(time) - 1)*(1 - blend(time)) + residue(index(time))*blend(time)}
BOUTP outp_s 0 v = {vout + v(res_s)/2}
BOUTN outn_s 0 v = {vout - v(res_s)/2}
ROUTP outp_s outp {rout}
ROUTN outn_s outn {rout}

.save v(inp_s) v(inn_s) v(phi1) v(phi1e) v(phi2) v(xp) v(xn) v(bspa) v(bspb) v(bsna) v(bsnb) v(bap) v(ban) v(vcmx)

.control
run
let vsource = v(inp_s) - v(inn_s)
let bsp = (v(bspa) + v(bspb))/2
let bsn = (v(bsna) + v(bsnb))/2
write sampler_tone.raw vsource phi1 phi1e phi2 xp xn bsp bsn bap ban vcmx
.endc
.end
