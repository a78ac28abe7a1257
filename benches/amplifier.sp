pledith amplifier bench: dc gain, and loop gain in both phases with the real switches
.include ../spice/pledith_amplifier.spice
.include ../spice/pledith_switched_caps.spice
.include ../spice/pledith_integrator.spice
.include ../spice/pledith_phase_generator.spice
.include ../spice/pledith_comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The bench has four parts, one for each analysis, and the control section loads them in turn
* (alterparam part, reset). Each operating point then holds only its own circuit, which keeps
* the two high-gain loops from spoiling each other's convergence at ss.
.param part=1 autozero_boost=0 transfer_boost=0
.csparam vdd={vdd}
xlow low vdd 0 sg13g2_tielo
xhigh high vdd 0 sg13g2_tiehi

.if (part == 1)
* bootstrap transient
* a whole integrator clocked at twice the rate through the phase generator, input at mid-rail
* through 10 kohm, feedback to VSS. The supply ramps from 0 V, so the operating point does not
* have to find the bootstrap charge. The transfer switch is measured in its second phase 2, the
* first after its reset.
vsupply vdd 0 pwl(0 0 2n {vdd})
vclock clock_source 0 pulse(0 {vdd} 6n 100p 100p 7.9n 16n)
xclock clock clock_source vdd 0 sg13g2_buf_4
xphases clock q1 q1b q1d q1db q2 q2b vdd 0 pledith_phase_generator
rsample_high vdd sample 20k
rsample_low sample 0 20k
xintegrator sample f high q2 q1 q1b q1d q1db q2 q2b vdd 0 pledith_integrator

.elseif (part == 2)
* dc gain
* A second amplifier in unity gain gives the trip point. The servo sets the input of the measured
* amplifier to the trip point plus 1/1000 of its control node, so OUT follows the swept target and
* the control node reads the input with a thousand times its resolution.
vsupply vdd 0 {vdd}
xtrip trip trip vdd 0 pledith_amplifier
vtarget target 0 {vdd/2}
eservo control 0 out target 1e3
einput source trip control 0 1m
rinput source in 1k
vmeter vdd amplifier_vdd 0
xamplifier in out amplifier_vdd 0 pledith_amplifier
xload decision out vdd 0 sg13g2_inv_1

.elseif (part == 3)
* phase 1 loop
* Auto-zero and sampling switches on, transfer and feedback switches off, input at mid-rail
* through 10 kohm. F floats in operation, so it is held at mid-rail through 1 Gohm.
vsupply vdd 0 {vdd}
xamplifier in out vdd 0 pledith_amplifier
xswitches sample x out f high low high low high low low high vdd 0 pledith_switched_caps
xload f decision low low vdd 0 pledith_comparator
rsample_high vdd sample 20k
rsample_low sample 0 20k
rf_high vdd f 2g
rf_low f 0 2g
* A bootstrap capacitor has no dc path while its switch is on, so an operating point cannot find
* its charge, and at ff the keeper's leakage would even pull it to the off state. vboot holds it,
* through 10 Mohm, at the voltage that part 1 measures late in the same phase; 10 Mohm is open
* above 1 MHz, far below the loop crossover.
vboot boot xswitches.autozero_base dc {autozero_boost}
rboot boot xswitches.autozero_boost 10meg

.else
* phase 2 loop
* Transfer switch on, plate of Cs on VSS, auto-zero and sampling switches off. X floats in
* operation; 1 Gohm from OUT sets it at the trip point, which puts OUT within 20 mV of mid-rail.
vsupply vdd 0 {vdd}
xamplifier in out vdd 0 pledith_amplifier
xswitches sample x out f high high low high low high high low vdd 0 pledith_switched_caps
xload f decision low low vdd 0 pledith_comparator
rsample_high vdd sample 20k
rsample_low sample 0 20k
rx out x 1g
* bootstrap held as in part 3
vboot boot xswitches.transfer_base dc {transfer_boost}
rboot boot xswitches.transfer_boost 10meg
.endif

* loop break
* The loop is cut at the amplifier input: 1 MH closes it at dc and opens it for the analysis,
* and 1 F brings the test signal in. A second amplifier on X stands in for the input that the
* cut removed, so X keeps its real load. The loop gain is the return at X over the drive.
.if (part >= 3)
lbreak x in 1meg
cdrive drive in 1
vdrive drive 0 dc 0 ac 1
xreplica x replica vdd 0 pledith_amplifier
.endif

.control
let half = vdd / 2
set mid = "$&half"

* bootstrap voltages, auto-zero 1 ns before P1 falls and transfer 1 ns before P2 falls
save v(xintegrator.xswitches.autozero_boost) v(xintegrator.xswitches.autozero_base) v(xintegrator.xswitches.transfer_boost) v(xintegrator.xswitches.transfer_base) v(q1) v(q1d) v(q2)
tran 0.1n 26n
let q1_fall = -1
let q2_fall = -1
meas tran q1_fall when v(q1)=$mid fall=1
meas tran q2_fall when v(q2)=$mid fall=2
if (q1_fall < 0) | (q2_fall < 0)
  echo "Error: the phase generator did not run"
  quit 1
end
let t_autozero = q1_fall - 1n
let t_transfer = q2_fall - 1n
meas tran boost_autozero find v(xintegrator.xswitches.autozero_boost) at=$&t_autozero
meas tran base_autozero find v(xintegrator.xswitches.autozero_base) at=$&t_autozero
meas tran boost_transfer find v(xintegrator.xswitches.transfer_boost) at=$&t_transfer
meas tran base_transfer find v(xintegrator.xswitches.transfer_base) at=$&t_transfer
let autozero_boost_v = boost_autozero - base_autozero
let transfer_boost_v = boost_transfer - base_transfer
print autozero_boost_v transfer_boost_v
if (autozero_boost_v < 0.5 * vdd) | (transfer_boost_v < 0.5 * vdd)
  echo "Error: a bootstrap did not charge"
  quit 1
end
set autozero_boost = "$&autozero_boost_v"
set transfer_boost = "$&transfer_boost_v"

* phase timing: P1D falling to P2 rising, and P2 falling to P1 rising
let q1d_fall = -1
let q2_rise = -1
let q1_rise = -1
meas tran q1d_fall when v(q1d)=$mid fall=1
meas tran q2_rise when v(q2)=$mid rise=1 from=$&q1d_fall
meas tran q1_rise when v(q1)=$mid rise=1 from=$&q2_fall
if (q1d_fall < 0) | (q2_rise < 0) | (q1_rise < 0)
  echo "Error: a phase edge is missing"
  quit 1
end
let sampling_to_transfer_ns = (q2_rise - q1d_fall) * 1e9
let transfer_to_autozero_ns = (q1_rise - q2_fall) * 1e9
print sampling_to_transfer_ns transfer_to_autozero_ns

* dc gain over OUT = VDD/2 +- 0.25 V in 10 mV steps
* Each half is swept outward from mid-rail, where the operating point converges at every corner.
alterparam part = 2
reset
save v(out) v(control) i(vmeter)
foreach direction -1 1
  let target_end = vdd / 2 + $direction * 0.25
  let target_step = $direction * 10m
  dc vtarget $mid $&target_end $&target_step
  let gain = -deriv(v(out)) / (deriv(v(control)) * 1m)
  let out_error = abs(v(out)[length(gain) - 1] - (vdd / 2 + $direction * 0.25))
  if (vecmin(gain) le 0) | (out_error gt 1m)
    echo "Error: the servo did not hold OUT on its target"
    quit 1
  end
  let gain_least = vecmin(gain)
  if $direction < 0
    let supply = i(vmeter)
    let amplifier_current_ua = supply[0] * 1e6
    print amplifier_current_ua
    set gain_low = "$&gain_least"
  else
    set gain_high = "$&gain_least"
  end
end
if $gain_low < $gain_high
  let dc_gain_db = 20 * log10($gain_low)
else
  let dc_gain_db = 20 * log10($gain_high)
end
print dc_gain_db

* loop gain, phase margin at the first unity crossing, gain margin where the phase reaches -180
alterparam autozero_boost = $autozero_boost
alterparam transfer_boost = $transfer_boost
foreach part 3 4
  if $part = 3
    set loop = autozero
  else
    set loop = transfer
  end
  alterparam part = $part
  reset
  save v(x) v(in) v(out) v(xswitches.{$loop}_gate)
  op
  let overdrive = v(xswitches.{$loop}_gate) - v(out)
  if overdrive < 0.5 * vdd
    echo "Error: the $loop switch is not held on"
    quit 1
  end
  ac dec 20 100k 10g
  let loop_gain = -v(x) / v(in)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let crossing = -1
  meas ac crossing when loop_db=0 fall=1
  if crossing < 0
    echo "Error: the $loop loop gain does not cross unity"
    quit 1
  end
  meas ac crossing_phase find loop_phase at=$&crossing
  let phase_margin_deg = 180 + crossing_phase
  let {$loop}_unity_gain_mhz = crossing / 1e6
  let {$loop}_tau_ns = 1e9 / (2 * pi * crossing)
  let inversion = -1
  meas ac inversion when loop_phase=-180 fall=1
  if inversion > 0
    meas ac inversion_db find loop_db at=$&inversion
    let {$loop}_gain_margin_db = -inversion_db
  else
    let {$loop}_gain_margin_db = 99
  end
  print phase_margin_deg {$loop}_unity_gain_mhz {$loop}_tau_ns {$loop}_gain_margin_db
end
.endc
.end
