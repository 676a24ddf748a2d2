Radial-trip hysteresis of the four codes at three common modes
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 pwl(0 0 1u 0)

.control
set wr_singlescale
set wr_vecnames
op
let half = v(vdda)/2
let top = v(vdda)-0.1
set vmid = $&half
set cmmid = $&half
set cmtop = $&top

* places 1 to 3 are common modes 0.1 V, vdda/2 and vdda - 0.1 V
* coarse loop over 5 us, then 1.2 mV/us across each trip point
foreach place 1 2 3
  if $place eq 1
    set cm = 0.1
  end
  if $place eq 2
    set cm = $cmmid
  end
  if $place eq 3
    set cm = $cmtop
  end
  foreach code 0 1 2 3
    if $code eq 0
      alterparam code0=0
      alterparam code1=0
      set span = 20m
    end
    if $code eq 1
      alterparam code0=1
      alterparam code1=0
      set span = 80m
    end
    if $code eq 2
      alterparam code0=0
      alterparam code1=1
      set span = 150m
    end
    if $code eq 3
      alterparam code0=1
      alterparam code1=1
      set span = 250m
    end
    alterparam cm=$cm
    reset
    alter @vd[pwl] = [ 0 -$span 2.5u $span 5u -$span ]
    tran 10n 5u 0 10n
    meas tran up find v(d) when v(out)=$vmid rise=1
    meas tran dn find v(d) when v(out)=$vmid fall=1
    let av = up - 3m
    let bv = up + 0.5m
    let cv = dn + 3m
    let dv = dn - 0.5m
    set a = $&av
    set b = $&bv
    set c = $&cv
    set d = $&dv
    alter @vd[pwl] = [ 0 -$span 0.1u -$span 0.2u $a 3.2u $b ]
    tran 5n 3.2u 0 5n
    wrdata loop_{$place}_{$code}_up.txt v(d) v(out)
    alter @vd[pwl] = [ 0 $span 0.1u $span 0.2u $c 3.2u $d ]
    tran 5n 3.2u 0 5n
    wrdata loop_{$place}_{$code}_down.txt v(d) v(out)
    destroy all
  end
end
.endc
.end
