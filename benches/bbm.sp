hll_bbm delays, dead time and leakage into a bank switch
.include ../blocks/hll_bbm.sp
.include ../blocks/hll_boot.sp

* supplies
vvdda vdda 0 {vdd}
vvother vother 0 {vdd}
vvboost vboost 0 {vdd}
vbench vbench 0 {vdd}

* select line from a kit buffer, on for 20 ns then off
vin in_src 0 pwl(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0)
xbufin in_src 0 0 vbench vbench in sky130_fd_sc_hd__buf_2

* driver under test and its twin on the same select line, sized as the macro's drivers of its wide pfets
xdut in vdda en enb vdda 0 hll_bbm resistor_length=26 pull_width=10
xtwin in vother en2 enb2 vother 0 hll_bbm resistor_length=26 pull_width=10

* bank switches with their gate wiring
vtap tap 0 0.9
xswn tap en out 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswp tap enb out vbench sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
cwire_en en 0 10f
cwire_enb enb 0 10f
cout out 0 300f
xswn2 tap en2 out2 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswp2 tap enb2 out2 vbench sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
cout2 out2 0 300f

* driver of a bootstrapped switch on the same select line, with its hll_boot on the top bootstrapped tap
xboostdrive in vboost en3 enb3 vboost 0 hll_bbm resistor_length=22
xboost en3 enb3 tap3 gate3 vboost 0 hll_boot
vtap3 tap3 0 1.2125
xswn3 tap3 gate3 out3 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswp3 tap3 enb3 out3 vboost sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_gate3 gate3 0 3f
cout3 out3 0 300f

.save v(vdda) v(in) v(en) v(enb) v(gate3) v(tap3) i(vvdda)
.tran 2p 41n

.control
run
let half = v(vdda)[0]/2
let low = v(vdda)[0]/10
let high = v(vdda)[0]*0.9

* delays from the select line at the driver input
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
meas tran en_rise when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran enb_fall when v(enb)=$&half fall=1
meas tran enb_rise when v(enb)=$&half rise=1
meas tran en_10 when v(en)=$&low rise=1
meas tran en_90 when v(en)=$&high rise=1
meas tran enb_90 when v(enb)=$&high fall=1
meas tran enb_10 when v(enb)=$&low fall=1

* static current in either state after settling
meas tran i_on avg i(vvdda) from=11n to=21n
meas tran i_off avg i(vvdda) from=31n to=41n

let t_on_ps = (en_rise - in_rise)*1e12
let t_off_ps = (en_fall - in_fall)*1e12
let dead_ps = t_on_ps - t_off_ps
let tb_on_ps = (enb_fall - in_rise)*1e12
let tb_off_ps = (enb_rise - in_fall)*1e12

* both gates of the old switch off before either gate of the new one moves
let new_on = t_on_ps
if tb_on_ps < new_on
  let new_on = tb_on_ps
end
let old_off = t_off_ps
if tb_off_ps > old_off
  let old_off = tb_off_ps
end
let dead_tg_ps = new_on - old_off

let edge_ps = (en_90 - en_10)*1e12
let edgeb_ps = (enb_10 - enb_90)*1e12
let leak_na = abs(i_on)*1e9
if abs(i_off) > abs(i_on)
  let leak_na = abs(i_off)*1e9
end
let leak33_na = 33*leak_na

* bootstrapped switch: its drive above the tap through half its final value, against the later of the
* two turn-offs, its own and a plain switch's
let drive = v(gate3) - v(tap3)
meas tran drive_final find drive at=20n
let drive_half = drive_final/2
meas tran boost_rise when drive=$&drive_half rise=1
meas tran boost_fall when drive=$&drive_half fall=1
let tboost_on_ps = (boost_rise - in_rise)*1e12
let tboost_off_ps = (boost_fall - in_fall)*1e12
let old_off = t_off_ps
if tboost_off_ps > old_off
  let old_off = tboost_off_ps
end
let dead_boost_ps = tboost_on_ps - old_off
echo "t_on_ps = $&t_on_ps"
echo "t_off_ps = $&t_off_ps"
echo "dead_ps = $&dead_ps"
echo "tb_on_ps = $&tb_on_ps"
echo "tb_off_ps = $&tb_off_ps"
echo "dead_tg_ps = $&dead_tg_ps"
echo "edge_ps = $&edge_ps"
echo "edgeb_ps = $&edgeb_ps"
echo "leak_na = $&leak_na"
echo "leak33_na = $&leak33_na"
echo "tboost_on_ps = $&tboost_on_ps"
echo "tboost_off_ps = $&tboost_off_ps"
echo "dead_boost_ps = $&dead_boost_ps"
.endc
.end
