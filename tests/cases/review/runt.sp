hairlineladder runt power-down pulses while a code is selected
.include ../../../blocks/hairlineladder.sp
.include ../../../benches/hll_load.sp
.include ../../../benches/hll_fixture.sp
.include ../../../build/stimulus/runt.sp

.save v(clk) v(pd) v(ready) v(xdut.sel15) v(xdut.str_wake) v(xdut.xctrl.n_clamp_set) v(vbench) v(runt_at) v(runt_spacing) i(vvmid)
.tran 20p {tstop} 0 100p

vrunt runt_at 0 {t_runt}
vspacing runt_spacing 0 {t_runt_spacing}

.control
run
let half = v(vbench)[0]/2
let first_pulse = v(runt_at)[0]
let spacing = v(runt_spacing)[0]
let reset_all = 0
let reset_none = 0
let mixed = 0
let late_or_early = 0
let ivmid_ua = 0

* pulse k is 0.1 (k + 1) ns wide and starts 2.5 ns after a rising edge
* the flops are read just before the next edge, the clamp flop itself because the clamp line behind its
* nor4 takes about 2 ns to rise at ss_cold
let k = 0
while k lt 10
  let start = first_pulse + k*spacing
  let before_edge = start + 2.4n
  meas tran selected find v(xdut.sel15) at=$&before_edge
  meas tran string_on find v(xdut.str_wake) at=$&before_edge
  meas tran clamped find v(xdut.xctrl.n_clamp_set) at=$&before_edge
  meas tran ready_level find v(ready) at=$&before_edge
  let every_reset = (selected lt half) and (string_on lt half) and (clamped gt half) and (ready_level lt half)
  let no_reset = (selected gt half) and (string_on gt half) and (clamped lt half) and (ready_level gt half)
  let state = every_reset - no_reset
  if every_reset
    let reset_all = reset_all + 1
    * ready must come back at the 8th rising edge after the release
    * a measure that finds no crossing keeps its old value, so it starts from 0 and then counts as wrong
    let ready_back = 0
    meas tran ready_back when v(ready)=$&half rise=1 td=$&start
    let ready_edges = floor((ready_back - start + 2.5n)/5n)
    echo "ready_edges_$&k = $&ready_edges"
    if ready_edges ne 8
      let late_or_early = late_or_early + 1
    end
  else
    if no_reset
      let reset_none = reset_none + 1
    else
      let mixed = mixed + 1
      let state = 2
    end
  end
  echo "state_$&k = $&state"

  * a tap held against the clamp would draw about a milliampere from vmid
  let from = start + 5n
  let to = start + 10n
  meas tran ivmid avg i(vvmid) from=$&from to=$&to
  if abs(ivmid)*1e6 gt ivmid_ua
    let ivmid_ua = abs(ivmid)*1e6
  end
  let k = k + 1
end
echo "reset_all = $&reset_all"
echo "reset_none = $&reset_none"
echo "mixed = $&mixed"
echo "ready_not_8th = $&late_or_early"
echo "ivmid_ua = $&ivmid_ua"
.endc
.end
