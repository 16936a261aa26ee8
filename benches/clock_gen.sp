* BOORZA clock generator at 50 %, 47 % and 53 % CLK duty cycle
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/clock_gen.spice

.param vdd=1.2 fclk=100e6
.param tperiod={1/fclk} tedge=50p tend={2.6*tperiod}
.options method=gear reltol=1e-4
.tran 5p {tend}

VLOAD vload 0 {vdd}

* one generator with its loads
.subckt duty_case clk_s phi1 phi1e phi2 preset strobe1 vsupply vload
RCLK clk_s clk 50
XCLK clk phi1 phi1e phi2 preset strobe1 vsupply 0 clock_gen

* gate loads
* Each load is the gate pair of an inverter, 1.62 fF per um of total width including the Miller
* charge of its own output, as measured on the kit's inv_16.
XN1 phi1_y phi1 0 0 sg13_lv_nmos w=49u l=0.13u ng=32
XP1 phi1_y phi1 vload vload sg13_lv_pmos w=74.2u l=0.13u ng=32
XNE phi1e_y phi1e 0 0 sg13_lv_nmos w=24.5u l=0.13u ng=16
XPE phi1e_y phi1e vload vload sg13_lv_pmos w=37.1u l=0.13u ng=16
XN2 phi2_y phi2 0 0 sg13_lv_nmos w=73.5u l=0.13u ng=48
XP2 phi2_y phi2 vload vload sg13_lv_pmos w=111.3u l=0.13u ng=48
XNP preset_y preset 0 0 sg13_lv_nmos w=36.75u l=0.13u ng=24
XPP preset_y preset vload vload sg13_lv_pmos w=55.65u l=0.13u ng=24
XNS strobe1_y strobe1 0 0 sg13_lv_nmos w=7.35u l=0.13u ng=4
XPS strobe1_y strobe1 vload vload sg13_lv_pmos w=11.15u l=0.13u ng=4

* PHI2 wire
CW2 phi2 0 40f
.ends duty_case

* three duty cycles, each generator on its own supply
VDD50 vdd50 0 {vdd}
VCLK50 clk50 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*tperiod - tedge} {tperiod})
XD50 clk50 phi1_50 phi1e_50 phi2_50 preset_50 strobe1_50 vdd50 vload duty_case

VDD47 vdd47 0 {vdd}
VCLK47 clk47 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.47*tperiod - tedge} {tperiod})
XD47 clk47 phi1_47 phi1e_47 phi2_47 preset_47 strobe1_47 vdd47 vload duty_case

VDD53 vdd53 0 {vdd}
VCLK53 clk53 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.53*tperiod - tedge} {tperiod})
XD53 clk53 phi1_53 phi1e_53 phi2_53 preset_53 strobe1_53 vdd53 vload duty_case

.control
run
let vdd_v = v(vload)[0]
let mid = vdd_v / 2
let low = vdd_v / 10
let high = vdd_v * 0.9

foreach duty 50 47 53
  if $duty = 50
    set suffix = ""
  else
    set suffix = "_d$duty"
  end

  * phase edges in the period from the second CLK rising edge
  let t_clk = -1
  let t1r = -1
  let t1f = -1
  let t1ef = -1
  let t2r = -1
  let t2f = -1
  meas tran t_clk when v(clk$duty)=$&mid rise=2
  meas tran t1r when v(phi1_$duty)=$&mid rise=1 from=$&t_clk
  meas tran t1f when v(phi1_$duty)=$&mid fall=1 from=$&t1r
  meas tran t1ef when v(phi1e_$duty)=$&mid fall=1 from=$&t1r
  meas tran t2r when v(phi2_$duty)=$&mid rise=1 from=$&t1r
  meas tran t2f when v(phi2_$duty)=$&mid fall=1 from=$&t2r

  * gaps between a tenth of the supply on the falling phase and on the rising one
  let g1f = -1
  let g1ef = -1
  let g2r = -1
  let g2f = -1
  let g1r = -1
  let g1er = -1
  meas tran g1f when v(phi1_$duty)=$&low fall=1 from=$&t1r
  meas tran g1ef when v(phi1e_$duty)=$&low fall=1 from=$&t1r
  meas tran g2r when v(phi2_$duty)=$&low rise=1 from=$&t1r
  meas tran g2f when v(phi2_$duty)=$&low fall=1 from=$&t2r
  meas tran g1r when v(phi1_$duty)=$&low rise=1 from=$&t2r
  meas tran g1er when v(phi1e_$duty)=$&low rise=1 from=$&t2r

  if t_clk < 0 or t1r < 0 or t1f < 0 or t1ef < 0 or t2r < 0 or t2f < 0
    echo "error: a phase edge is missing at $duty % duty"
    quit 1
  end
  if g1f < 0 or g1ef < 0 or g2r < 0 or g2f < 0 or g1r < 0 or g1er < 0
    echo "error: a gap edge is missing at $duty % duty"
    quit 1
  end

  let phi2_ns = (t2f - t2r) * 1e9
  let tracking_ns = (t1ef - t1r) * 1e9
  let gap = g2r - g1f
  if g2r - g1ef < gap
    let gap = g2r - g1ef
  end
  let gap_phi1_phi2_ns = gap * 1e9
  let gap = g1r - g2f
  if g1er - g2f < gap
    let gap = g1er - g2f
  end
  let gap_phi2_phi1_ns = gap * 1e9
  echo "phi2_ns$suffix = $&phi2_ns"
  echo "tracking_ns$suffix = $&tracking_ns"
  echo "gap_phi1_phi2_ns$suffix = $&gap_phi1_phi2_ns"
  echo "gap_phi2_phi1_ns$suffix = $&gap_phi2_phi1_ns"
end

* sampling edge, strobe and preset at 50 % duty
let t_clk = -1
let t1r = -1
let t1f = -1
let t1ef = -1
let t2r = -1
let tsr = -1
let tpr = -1
let tpf = -1
meas tran t_clk when v(clk50)=$&mid rise=2
meas tran t1r when v(phi1_50)=$&mid rise=1 from=$&t_clk
meas tran t1f when v(phi1_50)=$&mid fall=1 from=$&t1r
meas tran t1ef when v(phi1e_50)=$&mid fall=1 from=$&t1r
meas tran t2r when v(phi2_50)=$&mid rise=1 from=$&t1r
meas tran tsr when v(strobe1_50)=$&mid rise=1 from=$&t1r
meas tran tpr when v(preset_50)=$&mid rise=1 from=$&t1r
meas tran tpf when v(preset_50)=$&mid fall=1 from=$&tpr
if t_clk < 0 or t1r < 0 or t1f < 0 or t1ef < 0 or t2r < 0 or tsr < 0 or tpr < 0 or tpf < 0
  echo "error: a strobe or preset edge is missing"
  quit 1
end
let preset_ns = (tpf - tpr) * 1e9
let preset_after_strobe_ns = (tpf - tsr) * 1e9
let preset_end_ns = (tpf - t2r) * 1e9
let preset_start_ns = (tpr - t2r) * 1e9
let sampling_phi2_ns = (t2r - t1ef) * 1e9
let phi1_lag_ps = (t1f - t1ef) * 1e12
echo "preset_ns = $&preset_ns"
echo "preset_after_strobe_ns = $&preset_after_strobe_ns"
echo "preset_end_ns = $&preset_end_ns"
echo "preset_start_ns = $&preset_start_ns"
echo "sampling_phi2_ns = $&sampling_phi2_ns"
echo "phi1_lag_ps = $&phi1_lag_ps"

* slowest output edge, 10 % to 90 %
let edge = 0
foreach node phi1_50 phi1e_50 phi2_50 preset_50 strobe1_50
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v($node)=$&low rise=1 from=$&t_clk
  meas tran tb when v($node)=$&high rise=1 from=$&ta
  meas tran tc when v($node)=$&high fall=1 from=$&t_clk
  meas tran td when v($node)=$&low fall=1 from=$&tc
  if ta < 0 or tb < 0 or tc < 0 or td < 0
    echo "error: an edge of $node is missing"
    quit 1
  end
  if tb - ta > edge
    let edge = tb - ta
  end
  if td - tc > edge
    let edge = td - tc
  end
end
let edge_ps = edge * 1e12
echo "edge_ps = $&edge_ps"

* supply current over one CLK period
let t_next = -1
let i_avg = 1
meas tran t_next when v(clk50)=$&mid rise=3
if t_next < 0
  echo "error: the third CLK edge is missing"
  quit 1
end
meas tran i_avg avg i(vdd50) from=$&t_clk to=$&t_next
if i_avg > 0
  echo "error: the supply current was not measured"
  quit 1
end
let clock_ua = -i_avg * 1e6
echo "clock_ua = $&clock_ua"
.endc
.end
