* BOORZA stage, input-referred noise estimate from .noise
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ladder.spice
.include ../ip/caps.spice
.include ../ip/sampler.spice
.include ../ip/bias.spice
.include ../ip/ramp_fine.spice
.include ../ip/zcd_fine.spice
.include next_stage.spice

.param vdd=1.2 vcm=0.6 vref=0.4 rsource=50 ibias=20e-6
* design values used to refer each term to the input
* C_X is the estimate of everything else on a top plate: detector gates, switch junctions and wiring
.param vosf=0.0109
.csparam cs=400f ca=400f cx=50f cout=800f tfine=1.6n
.options method=gear reltol=1e-4 trtol=20

VVDD vdd 0 {vdd}
VREFP refp 0 {vcm + vref/2}
VREFN refn 0 {vcm - vref/2}
IBIAS vdd ibias {ibias}
XBIAS ibias vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 bias
VHI hi 0 {vdd}
VLO lo 0 0

* sampling network, tracking
XLAD1 refp refn t1 t2 t3 t4 t5 t6 t7 vcmx1 0 ladder
VSP sp_s 0 {vcm} ac 1
VSN sn_s 0 {vcm}
RSP sp_s sp {rsource}
RSN sn_s sn {rsource}
VOP1 op1 0 {vcm}
VON1 on1 0 {vcm}
XS1 sp sn refp refn vcmx1 xp1 xn1 bsp1a bsp1b bsn1a bsn1b bap1 ban1 op1 on1 hi hi lo lo lo lo vdd 0 sampler
XC1 xp1 xn1 bsp1a bsp1b bsn1a bsn1b bap1 ban1 0 caps
CX1P xp1 0 50f
CX1N xn1 0 50f
* sampled charge of each side over C_S + C_A, differential
ES1A s1a0 0 xp1 bsp1a 0.25
ES1 s1a s1a0 xp1 bsp1b 0.25
ES2 s1b s1a xp1 bap1 0.5
ES3A s1c0 s1b bsn1a xn1 0.25
ES3 s1c s1c0 bsn1b xn1 0.25
ES4 s1d s1c ban1 xn1 0.5

* next-stage sampling network at half scale, tracking
VOP2 op2 0 {vcm} ac 1
VON2 on2 0 {vcm}
XNEXT op2 on2 hi lo hi vcmn nbp nbn ntp ntn vdd 0 next_stage
VCMN vcmn 0 {vcm + 0.1}
EN1 n2a 0 nbp ntp 1
EN2 n2b n2a ntn nbn 1

* transfer switches: sampler in PHI2 with D = 0, OUT held
XLAD3 refp refn u1 u2 u3 u4 u5 u6 u7 vcmx3 0 ladder
VIP3 ip3 0 {vcm}
VIN3 in3 0 {vcm}
VOP3 op3 0 {vcm} ac 1
VON3 on3 0 {vcm}
XS3 ip3 in3 refp refn vcmx3 xp3 xn3 bsp3a bsp3b bsn3a bsn3b bap3 ban3 op3 on3 lo lo hi lo lo hi vdd 0 sampler
XC3 xp3 xn3 bsp3a bsp3b bsn3a bsn3b bap3 ban3 0 caps
CX3P xp3 0 50f
CX3N xn3 0 50f

* fine detector at its trip point
VXP4 xp4 0 {0.7 + vosf/2} ac 1
VXN4 xn4 0 {0.7 - vosf/2}
XZF xp4 xn4 tripf vbnd vbnc vdd 0 zcd_fine

* fine ramp sources into held outputs, their currents read by noiseless transresistances of 1 kohm
VOP5 op5 0 {vcm} ac 1
VON5 on5 0 {vcm}
XRF op5 on5 hi lo hi vbpf vbpc vbnf vbnc vdd 0 ramp_fine
H5P m5p 0 VOP5 1k
H5N m5n 0 VON5 1k

.control
* onoise_total is the integrated output noise in Vrms
* sampling: every frequency, so the integral is the sampled kT/C
noise v(s1d) vsp dec 10 1k 1t
let sampling_uvrms = onoise_total * 1e6
set sampling = "$&sampling_uvrms"

* next stage: kT/C on 400 fF a side, halved to the input
noise v(n2b) vop2 dec 10 1k 1t
let next_stage_uvrms = onoise_total * 1e6 / 2
set next_stage = "$&next_stage_uvrms"

* transfer switches seen at X within the detector bandwidth, with the noise gain of X
noise v(xp3,xn3) vop3 dec 10 1k 2g
let transfer_uvrms = onoise_total * 1e6 * (cs + ca + cx)/ca / 2
set transfer = "$&transfer_uvrms"

* fine detector: noise at the output of the two resistor-loaded stages up to 2 GHz, the band of the
* mirror stage that reads them, over their DC gain
op
ac dec 10 1k 10g
let gain_preamp = abs(v(xzf.op2) - v(xzf.on2))
let a0 = gain_preamp[0]
set gain = "$&a0"
noise v(xzf.op2,xzf.on2) vxp4 dec 10 1k 2g
let detector_x_uvrms = onoise_total * 1e6 / $gain
let detector_uvrms = detector_x_uvrms * (cs + ca + cx)/ca / 2
set detector_x = "$&detector_x_uvrms"
set detector = "$&detector_uvrms"

* fine ramp: white current noise of both sources integrated over the fine phase
noise v(m5p,m5n) vop5 lin 1 100meg 100meg
let si = onoise_spectrum^2 / 1e6
let ramp_uvrms = sqrt(si * tfine / 2) / cout * 1e6 / 2
set ramp = "$&ramp_uvrms"

let preamp_gain = $gain
let sampling_uvrms = $sampling
let next_stage_uvrms = $next_stage
let transfer_uvrms = $transfer
let detector_x_uvrms = $detector_x
let detector_uvrms = $detector
let ramp_uvrms = $ramp
let input_uvrms = sqrt(sampling_uvrms^2 + next_stage_uvrms^2 + transfer_uvrms^2 + detector_uvrms^2 + ramp_uvrms^2)
echo input_uvrms below is an estimate from .noise, not a transient noise run
print preamp_gain
print sampling_uvrms
print next_stage_uvrms
print transfer_uvrms
print detector_x_uvrms
print detector_uvrms
print ramp_uvrms
print input_uvrms
.endc
.end
