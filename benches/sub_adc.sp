* BOORZA sub-ADC, code after the end of the preset, with inputs on either side of the upper threshold
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ladder.spice
.include ../ip/strongarm.spice
.include ../ip/sub_adc.spice

.param vcm=0.6 vref=0.4 fclk=100e6
.param period={1/fclk} tphi1=3.85n gap=0.3n tphi2=5.6n tpreset=0.45n edge=50p
.csparam period={period}
.options method=gear reltol=1e-4

* supplies
* the clock drivers have their own supply, so VVDD carries the sub-ADC alone
VVDD vdd 0 {vdd}
VVDDC vddc 0 {vdd}

* reference and ladder
VREFP refp_s 0 {vcm + vref/2}
VREFN refn_s 0 {vcm - vref/2}
RREFP refp_s refp 10
RREFN refn_s refn 10
CREFP refp 0 100p
CREFN refn 0 100p
XLAD refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vcmx 0 ladder

* clock phases
* Each cycle starts as PHI1 rises. The sources carry the inverse of each phase into a kit
* inverter, and STROBE1 is PHI1 inverted once more, as in the clock generator. The preset ends
* 0.75 ns after PHI1 falls, which leaves the comparators about 0.7 ns, the least the clock
* generator gives at ss_cold.
VPHI1 phi1_s 0 pulse(0 {vdd} {tphi1 - edge/2} {edge} {edge} {period - tphi1 - edge} {period})
VPHI2 phi2_s 0 pulse({vdd} 0 {tphi1 + gap - edge/2} {edge} {edge} {tphi2 - edge} {period})
VPRE preset_s 0 pulse({vdd} 0 {tphi1 + gap - edge/2} {edge} {edge} {tpreset - edge} {period})
XIP1 phi1 phi1_s vddc 0 sg13g2_inv_4
XIS1 strobe1 phi1 vddc 0 sg13g2_inv_4
XIP2 phi2 phi2_s vddc 0 sg13g2_inv_4
XIPR preset preset_s vddc 0 sg13g2_inv_4

* input
* One conversion a cycle, each input set early in PHI1. Conversions 4 and 5 add VNEARA and
* VNEARB, which the search below moves onto the upper threshold.
.param ts1={period + 0.3n} ts2={2*period + 0.3n} ts3={3*period + 0.3n}
.param ts4={4*period + 0.3n} ts5={5*period + 0.3n} ts6={6*period + 0.3n} tr=0.2n
VIN vin 0 pwl(0 0 {ts1} 0 {ts1 + tr} 0.15 {ts2} 0.15 {ts2 + tr} -0.15 {ts3} -0.15 {ts3 + tr} 0
+ {ts6} 0 {ts6 + tr} 0.15)
VGATEA gate_a 0 pwl(0 0 {ts4} 0 {ts4 + tr} 1 {ts5} 1 {ts5 + tr} 0)
VGATEB gate_b 0 pwl(0 0 {ts5} 0 {ts5 + tr} 1 {ts6} 1 {ts6 + tr} 0)
VNEARA near_a 0 0.1
VNEARB near_b 0 0.1
BINP inp_s 0 v = {vcm} + (v(vin) + v(gate_a)*v(near_a) + v(gate_b)*v(near_b))/2
BINN inn_s 0 v = {vcm} - (v(vin) + v(gate_a)*v(near_a) + v(gate_b)*v(near_b))/2
RINP inp_s inp 50
RINN inn_s inn 50

* sub-ADC at trim code 0, each output loaded by one inv_2 gate
XDUT inp inn tap3 tap5 strobe1 phi1 phi2 preset 0 0 0 0 0 0 0 0 dh dl dz vdd 0 sub_adc
XLH dh_b dh vdd 0 sg13g2_inv_2
XLL dl_b dl vdd 0 sg13g2_inv_2
XLZ dz_b dz vdd 0 sg13g2_inv_2

.save v(vin) v(strobe1) v(phi1) v(phi2) v(preset) v(dh) v(dl) v(dz) v(xdut.qh) v(xdut.qbh) i(vvdd) v(vdd)

.control
set num_threads=1

* upper threshold
* Conversions 4 and 5 both take the trial input, and conversion 5 is read at mid-PHI2. The search
* closes on the input where DH first appears, to 1 nV, so its last trials leave the upper comparator
* nearly balanced and it decides latest. threshold_code_ns is the latest code of conversion 5 after
* its preset ends over all the trials. Only the sources change, so the circuit
* is not reloaded.
let near_low = 0.09
let near_high = 0.11
let probes = vector(2)
let arrivals = vector(2)
let trial_latest_ns = 0
let side = 0
foreach trial 0.09 0.11
  alter vneara dc = $trial
  alter vnearb dc = $trial
  tran 10p 58n
  let probe = -99
  meas tran probe find v(dh) at=57n
  set side = "$&const.side"
  let const.probes[$side] = probe
  setplot const
  let side = side + 1
end
if probes[0] < -9 or probes[1] < -9
  echo "error: the threshold search could not read DH"
  quit 1
end
if probes[0] > 0.5 or probes[1] < 0.5
  echo "error: the upper threshold is not between 90 and 110 mV"
  quit 1
end
while near_high - near_low > 1e-9
  let near_trial = (near_low + near_high) / 2
  alter vneara dc = $&near_trial
  alter vnearb dc = $&near_trial
  tran 10p 58n
  let probe = -99
  meas tran probe find v(dh) at=57n
  let const.probes[0] = probe
  * the code of conversion 5 after its preset ends: the outputs are one-hot, so their sum rises
  * through VDD/2 when the first of them does; no code by the end of the run fails the measure
  let half = v(vdd)[0] / 2
  let outputs = v(dh) + v(dl) + v(dz)
  let t_pre = -1
  let t_code = -1
  meas tran t_pre when v(preset)=$&half fall=1 td=50n
  if t_pre > 0
    meas tran t_code when outputs=$&half rise=1 td=$&t_pre
  end
  let arrival_ns = (t_code - t_pre) * 1e9
  if t_pre < 0 or t_code < 0
    let arrival_ns = -99
  end
  let const.arrivals[0] = arrival_ns
  setplot const
  if probes[0] < -9
    echo "error: the threshold search could not read DH"
    quit 1
  end
  if arrivals[0] < -9
    echo "error: the threshold search could not read the end of the preset or the code after it"
    quit 1
  end
  if arrivals[0] > trial_latest_ns
    let trial_latest_ns = arrivals[0]
  end
  if probes[0] > 0.5
    let near_high = near_trial
  else
    let near_low = near_trial
  end
end

* full sequence with the two ends of the bracket
alter vneara dc = $&near_low
alter vnearb dc = $&near_high
tran 10p 70.5n
let half = v(vdd)[0] / 2
let quiet = 0.4 * half
let highs = (v(dh) gt half) + (v(dl) gt half) + (v(dz) gt half)
let qmax = v(xdut.qh) * (v(xdut.qh) ge v(xdut.qbh)) + v(xdut.qbh) * (v(xdut.qbh) gt v(xdut.qh))

* expected codes: 1 is DH, -1 is DL, 0 is DZ, 2 means DH or DZ
let expected = vector(7) * 0
let expected[1] = 1
let expected[2] = -1
let expected[4] = 2
let expected[5] = 2
let expected[6] = 1
let codes = vector(7)
let decisions = vector(7)
let clear_code_ns = 0
let near_code_ns = 0
let released_ns = 0
let code_errors = 0
let overlap = 0
let early = 0
let late_release = 0
let missing = 0
let window_ns = 99
let index = 0
while index < 7
  let start = index * period
  let middle = start + 7n
  let t_begin = 0
  let t_strobe = -1
  let t_preset = -1
  let t_phi2 = -1
  let t_phi1 = -1
  let t_decide = -1
  let h = -99
  let l = -99
  let z = -99
  let high_max = -99
  let early_dh = -99
  let early_dl = -99
  let early_dz = -99
  if index > 0
    let t_begin = -1
    let before = start - 1n
    meas tran t_begin when v(phi1)=$&half rise=1 td=$&before
  end
  meas tran t_strobe when v(strobe1)=$&half rise=1 td=$&start
  meas tran t_preset when v(preset)=$&half fall=1 td=$&start
  meas tran t_phi2 when v(phi2)=$&half fall=1 td=$&start
  meas tran t_phi1 when v(phi1)=$&half rise=1 td=$&t_phi2
  meas tran t_decide when qmax=$&half rise=1 td=$&t_strobe
  meas tran h find v(dh) at=$&middle
  meas tran l find v(dl) at=$&middle
  meas tran z find v(dz) at=$&middle
  meas tran high_max max highs from=$&t_begin to=$&t_phi1
  meas tran early_dh max v(dh) from=$&t_begin to=$&t_preset
  meas tran early_dl max v(dl) from=$&t_begin to=$&t_preset
  meas tran early_dz max v(dz) from=$&t_begin to=$&t_preset
  if t_begin < 0 or t_strobe < 0 or t_preset < t_strobe or t_phi2 < t_preset or t_phi1 < t_phi2 or t_decide < 0 or h < -9 or l < -9 or z < -9 or high_max < -9 or early_dh < -9 or early_dl < -9 or early_dz < -9
    let missing = missing + 1
  end
  if t_preset - t_strobe < window_ns * 1e-9
    let window_ns = (t_preset - t_strobe) * 1e9
  end
  let decisions[index] = (t_decide - t_strobe) * 1e9

  * the chosen output at mid-PHI2
  let code = 9
  if h > half and l < half and z < half
    let code = 1
  end
  if l > half and h < half and z < half
    let code = -1
  end
  if z > half and h < half and l < half
    let code = 0
  end
  let codes[index] = code
  if expected[index] = 2
    if code ne 1 and code ne 0
      let code_errors = code_errors + 1
    end
  else
    if code ne expected[index]
      let code_errors = code_errors + 1
    end
  end

  * nothing before the preset ends, at most one output past VDD/2, the others quiet
  if early_dh > quiet or early_dl > quiet or early_dz > quiet
    let early = early + 1
  end
  let other_max = -99
  let other_dh = -99
  let other_dl = -99
  let other_dz = -99
  if code = 1
    meas tran other_dl max v(dl) from=$&t_begin to=$&t_phi1
    meas tran other_dz max v(dz) from=$&t_begin to=$&t_phi1
    let other_max = other_dl
    if other_dz > other_max
      let other_max = other_dz
    end
  end
  if code = -1
    meas tran other_dh max v(dh) from=$&t_begin to=$&t_phi1
    meas tran other_dz max v(dz) from=$&t_begin to=$&t_phi1
    let other_max = other_dh
    if other_dz > other_max
      let other_max = other_dz
    end
  end
  if code = 0
    meas tran other_dh max v(dh) from=$&t_begin to=$&t_phi1
    meas tran other_dl max v(dl) from=$&t_begin to=$&t_phi1
    let other_max = other_dh
    if other_dl > other_max
      let other_max = other_dl
    end
  end
  if code ne 9 and other_max < -9
    let missing = missing + 1
  end
  if high_max > 1 or other_max > quiet or code = 9
    let overlap = overlap + 1
  end

  * code after the preset, release after PHI2
  if code ne 9
    let t_on = -1
    let t_off = -1
    let left = -99
    if code = 1
      meas tran t_on when v(dh)=$&half rise=1 td=$&t_preset
      meas tran t_off when v(dh)=$&half fall=1 td=$&t_on
      meas tran left find v(dh) at=$&t_phi1
    end
    if code = -1
      meas tran t_on when v(dl)=$&half rise=1 td=$&t_preset
      meas tran t_off when v(dl)=$&half fall=1 td=$&t_on
      meas tran left find v(dl) at=$&t_phi1
    end
    if code = 0
      meas tran t_on when v(dz)=$&half rise=1 td=$&t_preset
      meas tran t_off when v(dz)=$&half fall=1 td=$&t_on
      meas tran left find v(dz) at=$&t_phi1
    end
    if t_on < t_preset or t_off < t_phi2 or left < -9
      let missing = missing + 1
    end
    let on_ns = (t_on - t_preset) * 1e9
    if expected[index] = 2
      if on_ns > near_code_ns
        let near_code_ns = on_ns
      end
    else
      if on_ns > clear_code_ns
        let clear_code_ns = on_ns
      end
    end
    if (t_off - t_phi2) * 1e9 > released_ns
      let released_ns = (t_off - t_phi2) * 1e9
    end
    if left > quiet
      let late_release = late_release + 1
    end
  end
  let index = index + 1
end

if missing > 0
  echo "error: $&missing measures of the sub-ADC failed"
  quit 1
end

let supply = 1
meas tran supply avg i(vvdd) from=10n to=70n
if supply > 0
  echo "error: the supply current was not measured"
  quit 1
end
let sub_adc_ua = -supply * 1e6
let threshold_mv = (const.near_low + const.near_high) / 2 * 1000
let bracket_uv = (const.near_high - const.near_low) * 1e6
let near_below_code = codes[4]
let near_above_code = codes[5]
let near_below_decision_ns = decisions[4]
let near_above_decision_ns = decisions[5]
let clear_decision_ns = decisions[1]
if decisions[2] > clear_decision_ns
  let clear_decision_ns = decisions[2]
end
print clear_code_ns code_errors overlap early released_ns late_release sub_adc_ua
let threshold_code_ns = trial_latest_ns
print threshold_mv bracket_uv near_below_code near_above_code near_code_ns threshold_code_ns
print near_below_decision_ns near_above_decision_ns clear_decision_ns window_ns
.endc
.end
