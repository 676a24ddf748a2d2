Radial-trip decisions on a 10 MHz square wave of +-10 mV about the trip centre, code 00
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
  alterparam cm=$cm
  reset

  * trip points, coarse loop at 8 mV/us, then 1.2 mV/us across each
  alter @vd[pwl] = [ 0 -20m 2.5u 20m 5u -20m ]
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
  alter @vd[pwl] = [ 0 -20m 0.1u -20m 0.2u $a 3.2u $b ]
  tran 5n 3.2u 0 5n
  wrdata trip_{$place}_up.txt v(d) v(out)
  meas tran upf find v(d) when v(out)=$vmid rise=1
  set upv = $&upf
  alter @vd[pwl] = [ 0 20m 0.1u 20m 0.2u $c 3.2u $d ]
  tran 5n 3.2u 0 5n
  wrdata trip_{$place}_down.txt v(d) v(out)
  meas tran dnf find v(d) when v(out)=$vmid fall=1
  set dnv = $&dnf

  * 100 ns above the centre, then 10 periods of 100 ns with 100 ps edges
  let centre = ($upv + $dnv)/2
  let hi = centre + 10m
  let lo = centre - 10m
  set h = $&hi
  set l = $&lo
  alter @vd[pwl] = [ 0 $h 100n $h 100.1n $l 150n $l 150.1n $h 200n $h 200.1n $l 250n $l 250.1n $h 300n $h 300.1n $l 350n $l 350.1n $h 400n $h 400.1n $l 450n $l 450.1n $h 500n $h 500.1n $l 550n $l 550.1n $h 600n $h 600.1n $l 650n $l 650.1n $h 700n $h 700.1n $l 750n $l 750.1n $h 800n $h 800.1n $l 850n $l 850.1n $h 900n $h 900.1n $l 950n $l 950.1n $h 1000n $h 1000.1n $l 1050n $l 1050.1n $h 1100n $h ]
  tran 0.1n 1.1u 0 1n
  wrdata square_{$place}.txt v(d) v(out)
  destroy all
end
.endc
.end
