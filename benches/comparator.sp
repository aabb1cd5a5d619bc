* StrongARM comparator bench

* Inputs sit at the amplifier's output common mode. Each side comes through a
* source resistance ten times that of the output diode load, so kicked-back
* charge stays on the 1 pF for about a nanosecond, and then through the real
* swap cell in its straight state.
.param cm = {vdd - 0.8}
.param rsource = 1k
.param trip = 0
.param step = 0

* supplies
Vvcc vcc 0 {vdd}
Vcmp vcc_cmp 0 {vdd}
Vlogic vddl 0 {vlogic}
Iref vcc iref 50u

* bias with its filter bypassed
Xbias vcc 0 iref vbnf vbc vbp vbpf vclamp vcc 0 bias

* comparator clock through a level_up
* Give four 10 MHz cycles and then hold the clock low for the idle current.
Vclk clk_logic 0 pwl(0 0 20n 0 21n {vlogic} 70n {vlogic} 71n 0 120n 0 121n {vlogic} 170n {vlogic} 171n 0
+ 220n 0 221n {vlogic} 270n {vlogic} 271n 0 320n 0 321n {vlogic} 370n {vlogic} 371n 0)
Xclk vcc vddl 0 clk_logic clk clk_n level_up

* amplifier outputs with their 1 pF loads
Vsrc_p src_p 0 pwl(0 {cm + (trip - step)/2} 90n {cm + (trip - step)/2} 91n {cm + (trip + step)/2}
+ 190n {cm + (trip + step)/2} 191n {cm + (trip - step)/2} 290n {cm + (trip - step)/2} 291n {cm + (trip + step)/2})
Vsrc_n src_n 0 pwl(0 {cm - (trip - step)/2} 90n {cm - (trip - step)/2} 91n {cm - (trip + step)/2}
+ 190n {cm - (trip + step)/2} 191n {cm - (trip - step)/2} 290n {cm - (trip - step)/2} 291n {cm - (trip + step)/2})
Rsource_p src_p out_p {rsource}
Rsource_n src_n out_n {rsource}
Cload_p out_p 0 1p
Cload_n out_n 0 1p
Vkick_p out_p swap_p 0
Vkick_n out_n swap_n 0
Vsw sw 0 0
Vsw_n sw_n 0 {vdd}
Xswap vcc sw sw_n swap_p swap_n in_p in_n swap

* comparator and its level_down load
Xcmp vcc_cmp 0 vbnf clk in_p in_n q qn comparator
Xdown vddl 0 q q_logic level_down
XMlogic_p logic_in q_logic vddl vddl sg13_lv_pmos w=1.12u l=0.13u
XMlogic_n logic_in q_logic 0 0 sg13_lv_nmos w=0.74u l=0.13u

* idle state guesses
* Guess the idle bias and comparator, with q low. The comparator's tail hangs
* on sub-threshold current, so without close guesses the operating point fails
* at sf and -20 C, or gmin stepping leaves the output latch undecided.
.nodeset v(iref)=1 v(vbnf)=1 v(vbc)=1.5 v(vbp)={vdd - 1} v(vbpf)={vdd - 1} v(vclamp)={vdd - 1.7}
.nodeset v(xbias.n1)=0.55 v(xbias.p3)={vdd - 1} v(xbias.x1)={vdd - 0.85}
.nodeset v(xcmp.pre_tail)={vdd - 1.84} v(xcmp.pre_n)={vdd - 0.37} v(xcmp.pre_p)={vdd - 0.37} v(xcmp.tail)={vdd - 0.91}
.nodeset v(xcmp.drain_n)={vdd} v(xcmp.drain_p)={vdd} v(xcmp.out_n)={vdd} v(xcmp.out_p)={vdd}
.nodeset v(xcmp.set)=0 v(xcmp.reset)=0 v(q)=0 v(qn)={vdd} v(xcmp.clock_bar)={vdd} v(xcmp.slow_clock)=0
.nodeset v(clk)=0 v(clk_n)={vdd} v(xclk.an)={vlogic} v(xclk.a_buffered)=0 v(xclk.set_bar)={vdd} v(xclk.reset_bar)=0
.nodeset v(xclk.pre_y)={vdd} v(xclk.pre_yn)=0 v(xdown.mid)={vlogic} v(q_logic)=0 v(logic_in)={vlogic}

* Hold the output latch at q low through the operating point, because at ss
* and 105 C gmin stepping can land on its balanced state, a solution of the
* static equations that no powered part keeps. The transient releases it.
.ic v(q)=0 v(qn)={vdd}

.option method=gear reltol=1e-4 noinit

.control
* search ranges
* Search the first decision over +-10 mV, two and a half times the largest
* offset of the 10 seeds at any corner, down to 19.5 uV. The steady trip point
* lies within 50 uV of the first one, so look for it no further than 16 steps
* away. A trip point outside either range fails the run.
let first_bound = 10m
let first_steps = 10
let resolution = 2 * first_bound / 2^first_steps
let first_bound_mv = first_bound * 1000
let steady_bound = 16 * resolution

* Bisect the trip point of the first decision
* ngspice limits the time step to tstep. The trip point scatters over about
* 14 uV for steps from 0.05 to 0.2 ns, and 0.5 ns stays inside that range
* where 1 ns did not. Save after each reset, because reset drops the save list.
echo "offset search on the first decision after idle, $&first_steps steps over +-$&first_bound_mv mV"
let low = -first_bound
let high = first_bound
let count = 0
while count < first_steps
  let middle = (low + high) / 2
  alterparam trip = $&middle
  reset
  save v(vcc) v(q) v(qn)
  tran 0.5n 70n
  if abs(v(q)[0] - v(qn)[0]) lt v(vcc)[0] / 2
    echo "Error: the operating point left the output latch undecided"
  end
  let decision = v(q)[length(v(q)) - 1]
  if decision > v(vcc)[0] / 2
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
  let middle_mv = middle * 1000
  echo "step $&count at $&middle_mv mV decides $&decision V"
  destroy all
end
if (low le -first_bound) or (high ge first_bound)
  echo "Error: the first decision's trip point lies outside +-$&first_bound_mv mV"
end
let trip_first = (low + high) / 2
let offset_first_mv = trip_first * 1000
echo "offset_first_mv = $&offset_first_mv"

* Search the trip point in steady clocking
* Clock three times per step and keep the last decision, so that the search
* sees the precharge history of a calibration search. Decide at the first
* trip point, step away from it in doubling steps until the decision flips,
* and halve that bracket down to the resolution.
echo "offset search in steady clocking, outwards from the first trip point"
let near = trip_first
let far = trip_first
let span = 0
let direction = 0
let upper = 0
let decided_high = 0
let flipped = 0
let count = 0
while flipped eq 0
  let far = trip_first + direction * span
  alterparam trip = $&far
  reset
  save v(vcc) v(q) v(qn)
  tran 0.5n 270n
  if abs(v(q)[0] - v(qn)[0]) lt v(vcc)[0] / 2
    echo "Error: the operating point left the output latch undecided"
  end
  let decision = v(q)[length(v(q)) - 1]
  let decided_high = decision gt v(vcc)[0] / 2
  let count = count + 1
  let far_mv = far * 1000
  echo "step $&count at $&far_mv mV decides $&decision V"
  destroy all
  if span eq 0
    let upper = decided_high
    let direction = 1 - 2 * upper
    let span = resolution
  else
    if decided_high eq upper
      let near = far
      let span = 2 * span
    else
      let flipped = 1
    end
  end
  if span gt steady_bound
    echo "Error: the steady trip point lies beyond the search window"
    let flipped = 1
  end
end
while abs(far - near) gt 1.5 * resolution
  let middle = (near + far) / 2
  alterparam trip = $&middle
  reset
  save v(vcc) v(q) v(qn)
  tran 0.5n 270n
  if abs(v(q)[0] - v(qn)[0]) lt v(vcc)[0] / 2
    echo "Error: the operating point left the output latch undecided"
  end
  let decision = v(q)[length(v(q)) - 1]
  let decided_high = decision gt v(vcc)[0] / 2
  let count = count + 1
  let middle_mv = middle * 1000
  echo "step $&count at $&middle_mv mV decides $&decision V"
  destroy all
  if decided_high eq upper
    let near = middle
  else
    let far = middle
  end
end
let trip_found = (near + far) / 2
let offset_mv = trip_found * 1000
echo "offset_mv = $&offset_mv"

* Decide 0.1 mV either side of the trip point
* The first cycle only warms the comparator up, the next three alternate sign.
* Keep 50 ps steps, because resolve_ns and kick_fc move by 3% at 0.2 ns.
echo "decisions at 0.1 mV either side of the trip point"
alterparam trip = $&trip_found
alterparam step = 0.1m
reset
save v(vcc) v(vddl) v(clk_logic) v(clk) v(q) v(qn) v(q_logic) v(xcmp.out_p) v(xcmp.out_n)
save v(out_p) v(out_n) i(Vcmp) i(Vkick_p) i(Vkick_n)
tran 0.05n 430n
let half = v(vcc)[0] / 2
let logic_half = v(vddl)[0] / 2
if abs(v(q)[0] - v(qn)[0]) lt half
  echo "Error: the operating point left the output latch undecided"
end

* clock edges and decisions
meas tran t_clk2 when v(clk)=half rise=2
meas tran t_clk3 when v(clk)=half rise=3
meas tran t_q_rise when v(q)=half rise=1 from=110n
meas tran t_q_fall when v(q)=half fall=1 from=210n
meas tran t_logic_rise when v(clk_logic)=logic_half rise=2
meas tran t_down_rise when v(q_logic)=logic_half rise=1 from=110n
let rise_ns = (t_q_rise - t_clk2) * 1e9
let fall_ns = (t_q_fall - t_clk3) * 1e9
let resolve_ns = max(rise_ns, fall_ns)
let chain_ns = (t_down_rise - t_logic_rise) * 1e9
echo "resolve_rise_ns = $&rise_ns"
echo "resolve_fall_ns = $&fall_ns"
echo "resolve_ns = $&resolve_ns"
echo "chain_ns = $&chain_ns"

* Check each decision
meas tran q_second find v(q) at=170n
meas tran q_third find v(q) at=270n
meas tran q_fourth find v(q) at=370n
let q_ok = (q_second gt half) and (q_third lt half) and (q_fourth gt half)
echo "q_ok = $&q_ok"

* kicked-back charge up to the decision
let kick_p = i(Vkick_p)
let kick_n = i(Vkick_n)
let charge_p = integ(kick_p)
let charge_n = integ(kick_n)
meas tran charge_p0 find charge_p at=$&t_clk2
meas tran charge_n0 find charge_n at=$&t_clk2
meas tran charge_p1 find charge_p at=$&t_q_rise
meas tran charge_n1 find charge_n at=$&t_q_rise
let kick_fc = (charge_p1 - charge_p0 + charge_n1 - charge_n0) / 2 * 1e15
let kick_diff_fc = (charge_p1 - charge_p0 - charge_n1 + charge_n0) * 1e15
echo "kick_fc = $&kick_fc"
echo "kick_diff_fc = $&kick_diff_fc"

* disturbance of the 1 pF loads
* Take the differential kick against the input only until the latch outputs
* have split by 0.1 V, because the input no longer steers the decision after
* that and the later kick only reinforces it.
let split = v(xcmp.out_p) - v(xcmp.out_n)
meas tran t_split when split=0.1 rise=1 from=$&t_clk2
let disturbance = v(out_p) - v(out_n) - trip_found - 0.1m
meas tran kick_against min disturbance from=$&t_clk2 to=$&t_split
let kick_against_uv = max(0, -kick_against) * 1e6
echo "kick_against_uv = $&kick_against_uv"
let common = (v(out_p) + v(out_n)) / 2 - (v(out_p)[0] + v(out_n)[0]) / 2
meas tran kick_cm_dip min common from=$&t_clk2 to=$&t_q_rise
let kick_cm_mv = abs(kick_cm_dip) * 1000
echo "kick_cm_mv = $&kick_cm_mv"

* idle current with the clock held low
* Average from 29 ns after the last clock edge, once the precharge has settled.
meas tran idle_a avg i(Vcmp) from=400n to=430n
let idle_na = abs(idle_a) * 1e9
echo "idle_na = $&idle_na"
.endc

.end
