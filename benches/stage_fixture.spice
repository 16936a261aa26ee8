* Bench around the stage: reference, bias, clock, source resistance, trim at code 0, next stage

* reference through 10 ohm and a 100 pF bench decoupler
VREFP refp_s 0 {vcm + vref/2}
VREFN refn_s 0 {vcm - vref/2}
RREFP refp_s refp 10
RREFN refn_s refn 10
CREFP refp 0 100p
CREFN refn 0 100p
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg

* clock through 50 ohm with 50 ps edges, high at first for the duty cycle's share of the period
.param duty=0.5
VCLK clk_s 0 pulse({vdd} 0 {duty/fclk} 50p 50p {(1 - duty)/fclk - 50p} {1/fclk})
RCLK clk_s clk 50

* source resistance of the input, whose sources inp_s and inn_s the deck sets
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}

VTRIM trim 0 0
XDUT inp inn refp refn ibias clk trim trim trim trim trim trim trim trim
+ outp outn e2 phi2 phi1 dh dl rh rl fh fl vdd 0 stage

* next stage at half scale, top plates opened by E2
XNEXT outp outn phi2 phi1 e2 vcmn nbp nbn ntp ntn vdd 0 next_stage
* the next stage's top plates sit at its own 0.7 V ladder tap, as the stage's do
VCMN vcmn 0 {vcm + 0.1}
