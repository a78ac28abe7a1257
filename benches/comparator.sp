Comparator thresholds in the three dither states, decision time and start-up
.include ../spice/pledith_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vdd={vdd}

* comparator supply, ramped only in the start-up run
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vlogic logic 0 {vdd}

* input through about 2 kohm, loaded like the integrator state
vin drive 0 dc {vdd/2} pwl(0 {vdd/2} 1n {vdd/2} 1.1n {vdd/2})
xsource drive in 0 rppd w=1u l=7.7u
xstate in 0 cap_cmim w=8.16u l=8.16u

* dither pins from kit buffers
vup_drive up_drive 0 0
vdown_drive down_drive 0 0
xup_buffer up up_drive logic 0 sg13g2_buf_1
xdown_buffer down down_drive logic 0 sg13g2_buf_1

xdut in out up down supply 0 pledith_comparator

* flip-flop data input as the load
* The flip-flop is held in reset, so its latches have one operating point.
xclock_tie clock_low logic 0 sg13g2_tielo
xreset_tie reset_low logic 0 sg13g2_tielo
xload q q_n clock_low out reset_low logic 0 sg13g2_dfrbp_1

.control
let half = vdd/2
set halfv = $&half

* output polarity in every state
* IN is set 0.3 V either side of mid-rail, which covers the integrator state
* range, and OUT must be low at the bottom and high at the top.
let sweep_low = vdd/2-0.3
let sweep_high = vdd/2+0.3
set lowv = $&sweep_low
set highv = $&sweep_high
set state_names = ( nominal up down )
foreach index 1 2 3
  set state = $state_names[$index]
  alter vup_drive dc = 0
  alter vdown_drive dc = 0
  if $index = 2
    alter vup_drive dc = $&vdd
  end
  if $index = 3
    alter vdown_drive dc = $&vdd
  end
  dc vin $lowv $highv 0.025
  let last = length(v(out))-1
  if v(out)[0] > $halfv
    echo "Error: OUT is high with IN 0.3 V below mid-rail in dither state $state"
  end
  if v(out)[last] < $halfv
    echo "Error: OUT is low with IN 0.3 V above mid-rail in dither state $state"
  end
end

* coarse sweep in the nominal state, 2 mV steps
alter vup_drive dc = 0
alter vdown_drive dc = 0
dc vin $lowv $highv 0.002
let last = length(v(out))-1
let crossing = vdd/2
if v(out)[0] < $halfv
  if v(out)[last] > $halfv
    meas dc crossing when v(out)=$halfv cross=1
  end
end
set crossingv = $&crossing
let supply_current = -i(vsupply)
let current_ends = supply_current[0]
if supply_current[last] > current_ends
  let current_ends = supply_current[last]
end
set current_ends = $&current_ends
let current_peak = vecmax(supply_current)
set current_peak = $&current_peak
let fine_low = crossing-0.004
let fine_high = crossing+0.004
set finelowv = $&fine_low
set finehighv = $&fine_high

* fine sweeps in 25 uV steps around the nominal crossing
foreach index 1 2 3
  set state = $state_names[$index]
  alter vup_drive dc = 0
  alter vdown_drive dc = 0
  if $index = 2
    alter vup_drive dc = $&vdd
  end
  if $index = 3
    alter vdown_drive dc = $&vdd
  end
  dc vin $finelowv $finehighv 0.000025
  let fine_last = length(v(out))-1
  let threshold = $crossingv
  if v(out)[0] < $halfv
    if v(out)[fine_last] > $halfv
      meas dc threshold when v(out)=$halfv cross=1
    else
      echo "Error: fine sweep lost the crossing in dither state $state"
    end
  else
    echo "Error: fine sweep lost the crossing in dither state $state"
  end
  if $index = 1
    set threshold_nominal = $&threshold
  end
  if $index = 2
    set threshold_up = $&threshold
  end
  if $index = 3
    set threshold_down = $&threshold
  end
end
alter vup_drive dc = 0
alter vdown_drive dc = 0

let threshold_shift_mv = ($threshold_up - $threshold_down)*1000
let threshold_nominal_v = $threshold_nominal
let offset_nominal_mv = ($threshold_nominal - $halfv)*1000
let offset_up_mv = ($threshold_up - $halfv)*1000
let offset_down_mv = ($threshold_down - $halfv)*1000
let current_ua = $current_ends*1e6
let current_peak_ua = $current_peak*1e6
print threshold_shift_mv threshold_nominal_v offset_nominal_mv offset_up_mv offset_down_mv
print current_ua current_peak_ua
set current_ua = $&current_ua

* decision after either previous state
* IN rests 0.2 V on one side of the nominal threshold, steps at 1 ns to an
* overdrive on the other side, and OUT is read 4 ns after the step.
* Bisection over 0 to 300 mV finds the smallest overdrive resolved then.
set worst = 0
set unresolved = 0
foreach direction 1 -1
  set low = 0
  set high = 0.3
  set probe = 0.3
  foreach step 0 1 2 3 4 5 6 7
    if $unresolved = 0
      let first = $threshold_nominal + $direction*0.2
      let second = $threshold_nominal - $direction*$probe
      alter @vin[pwl] = [ 0 $&first 1n $&first 1.1n $&second ]
      tran 10p 5.2n
      let decided = -1
      meas tran decided find v(out) at=5.1n
      if decided < 0
        echo "Error: decision measure failed"
      end
      let correct = 0
      if $direction > 0
        if decided < $halfv
          let correct = 1
        end
      else
        if decided > $halfv
          let correct = 1
        end
      end
      if $step = 0
        if correct = 0
          set unresolved = 1
        end
      else
        if correct = 1
          set high = $probe
        else
          set low = $probe
        end
      end
      let next = ($low + $high)/2
      set probe = $&next
    end
  end
  let larger = $high
  if $high < $worst
    let larger = $worst
  end
  set worst = $&larger
end
if $unresolved = 1
  echo "note: an overdrive of 300 mV is not resolved within 4 ns after the opposite state"
else
  let memory_mv = $worst*1000
  print memory_mv
end

* decision time for 10 mV and 50 mV after either previous state
set overdrive_values = ( 0.01 0.05 )
foreach which 1 2
  set overdrive = $overdrive_values[$which]
  set slowest = 0
  foreach direction 1 -1
    let first = $threshold_nominal + $direction*0.2
    let second = $threshold_nominal - $direction*$overdrive
    alter @vin[pwl] = [ 0 $&first 1n $&first 1.1n $&second ]
    tran 100p 31.1n
    let final_out = v(out)[length(v(out))-1]
    let settled = 0
    if $direction > 0
      if final_out < $halfv
        let settled = 1
      end
    else
      if final_out > $halfv
        let settled = 1
      end
    end
    if settled = 0
      set slowest = -1
    else
      let crossed = 0
      meas tran crossed when v(out)=$halfv cross=1
      let delay = crossed - 1.1e-9
      if $slowest >= 0
        if delay > $slowest
          set slowest = $&delay
        end
      end
    end
  end
  let decision_ns = $slowest*1e9
  if $slowest < 0
    echo "note: an overdrive of $overdrive V is not resolved within 30 ns"
  else
    if $which = 1
      echo "decision_10mv_ns = $&decision_ns"
    end
    if $which = 2
      echo "decision_50mv_ns = $&decision_ns"
    end
  end
end

* start-up from a supply ramp
* The bias is a beta multiplier with a zero-current state, so the supply is
* ramped from 0 V in 1 us and the bias current must come up within 0.5 us.
let resting = $threshold_nominal - 0.1
alter @vin[pwl] = [ 0 $&resting 1u $&resting ]
alter @vsupply[pwl] = [ 0 0 1u $&vdd ]
tran 5n 1.6u
let startup_current = 1
let startup_out = -1
let startup_bias = -1
meas tran startup_current find i(vsupply) at=1.5u
meas tran startup_out find v(out) at=1.5u
meas tran startup_bias find v(xdut.bias_n) at=1.5u
if startup_out < 0
  echo "Error: start-up measures failed"
end
let startup_current_ua = -startup_current*1e6
print startup_current_ua
if startup_current_ua < 0.5*$current_ua
  echo "Error: bias did not start from the supply ramp"
end
if startup_out > $halfv
  echo "Error: OUT is high after start-up with IN 100 mV below the threshold"
end
if startup_bias < 0.05
  echo "Error: bias node is at ground after start-up"
end
.endc
.end
