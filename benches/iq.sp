Radial-trip quiescent current, code 00, logic idle, input 50 mV either side of the trip point at three common modes
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 dc 50m

.control
* The trip point at code 00 lies within a few mV of zero without mismatch, so +-50 mV
* about zero puts out high and then low. The bench's 10 uA is drawn from vdda and
* counted with the core.
let vdd_v = @vdda[dc]
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = vdd_v/2
let levels[2] = vdd_v - 0.1
let worst = 0
let worst_core = 0
let level = 0
while level < 3
  let cm_v = levels[level]
  alterparam cm = $&cm_v
  foreach side 1 -1
    let d_v = $side*50m
    reset
    alter vd dc = $&d_v
    save all @bref[i]
    tran 10n 2u
    meas tran ivdda avg i(vdda) from=1u to=2u
    meas tran ivddl avg i(vddl) from=1u to=2u
    meas tran ibref avg @bref[i] from=1u to=2u
    meas tran out_v find v(out) at=2u
    let iq = -(ivdda + ivddl)*1e6
    let core = -ivdda*1e6 - ibref*1e6
    let vddl_ua = -ivddl*1e6
    echo "# cm_v $&cm_v d_v $&d_v out_v $&out_v iq_ua $&iq core_ua $&core ivddl_ua $&vddl_ua"
    if iq gt worst
      let worst = iq
      let worst_core = core
    end
  end
  let level = level + 1
end

* The worst of the six states is the row's figure. The model takes the core's own draw
* from vdda in that state, less the bench source, which the model's ibias pin carries.
let iq_ua = worst
let iq_core_ua = worst_core
print iq_ua iq_core_ua
.endc
.end
