suntrim ctat branch loop gain and phase margin, on the schematic reference included directly
.include $ROOT/analog/suntrim_bmref.spice
.include $ROOT/analog/suntrim_trim.spice

vsupply vdd 0 {vdd}

* two copies of the reference, each broken between the follower's source and the sense gate.
* One takes the voltage injection and the other the current injection, so both runs of
* Middlebrook's method share one ac analysis.
xvoltage vdd 0 vdd vbp_v vbn_v vbn_v ctat_out_v ctat_in_v suntrim_bmref_loop
vinj_v ctat_in_v ctat_out_v dc 0 ac 1
xtrim_v vdd 0 vdd 0 0 0 0 0 vdd vbp_v itrim_v suntrim_trim
xload_v itrim_v itrim_v 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

xcurrent vdd 0 vdd vbp_i vbn_i vbn_i ctat_out_i ctat_in_i suntrim_bmref_loop
vinj_i ctat_in_i ctat_out_i dc 0
iinj_i 0 ctat_out_i dc 0 ac 1
xtrim_i vdd 0 vdd 0 0 0 0 0 vdd vbp_i itrim_i suntrim_trim
xload_i itrim_i itrim_i 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.nodeset v(vbp_v)={vdd-0.85} v(vbp_i)={vdd-0.85} v(vbn_v)=0.5 v(vbn_i)=0.5
+ v(xvoltage.vbp_loop)={vdd-0.85} v(xcurrent.vbp_loop)={vdd-0.85}

.control
op
let ctat_na = @m.xvoltage.xctat_follower.msky130_fd_pr__nfet_01v8[id] * 1e9
echo "ctat_na = $&ctat_na"
ac dec 20 10 1g

* loop gain from the two injections, positive at dc because the sense stage inverts
let voltage_ratio = v(ctat_out_v) / v(ctat_in_v)
let load_current = -i(vinj_i)
let current_ratio = (load_current - 1) / load_current
let loop_gain = -(voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio - 2)
let gain_mag = mag(loop_gain)
let gain_phase = 180 / pi * cph(loop_gain)
let dc_gain_db = db(gain_mag[0])
echo "dc_gain_db = $&dc_gain_db"
meas ac crossover_hz when gain_mag=1 fall=1
meas ac crossover_phase find gain_phase at=crossover_hz
let crossover_khz = crossover_hz / 1e3
let phase_margin_deg = 180 + crossover_phase
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
