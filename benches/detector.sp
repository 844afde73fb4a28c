toprailbias rail detector against a slowly rising rail
.include circuits/toprailbias.spice
* Rail from 0 to {vdd} through a unit setting, ramped in 270 us, then swept near the trip
Vsweep sweep 0 PWL(0 0 270u 1)
Erail vin 0 sweep 0 {vdd}
.include benches/harness.inc
.include benches/range01.inc
.include benches/pd_low.inc

* Gear, because trapezoidal steps ring after the detector switches
.option method=gear

.control
* Find the last release on the ramp
save v(sweep) v(xdut.xbiasgood.rail_low) v(vdd)
tran 0.5u 290u 0 0.5u
wrdata ramp.txt v(sweep) v(xdut.xbiasgood.rail_low) v(vdd)
let low = v(xdut.xbiasgood.rail_low) - v(vdd)/2
meas tran release when low=0 fall=last

* Sweep ten grid points either side of it
* The ramp only places the window. Every point of a .dc here starts from gmin stepping, so a
* point gives the same solution as in a whole sweep from 0, and the figures come from the .dc.
let centre = floor(release/270u/0.004)
let start = (centre - 10)*0.004
let stop = (centre + 10)*0.004
if start < 0
  let start = 0
end
if stop > 1
  let stop = 1
end
save i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.xbiasgood.rail_low) v(vdd)
dc vsweep $&start $&stop 0.004
wrdata window.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.xbiasgood.rail_low) v(vdd)

* Sweep the top of the rail
dc vsweep 0.996 1 0.004
wrdata top.txt i(vmeas0) i(vmeas1) i(vmeas2) i(vmeas3) v(xdut.xbiasgood.rail_low) v(vdd)
.endc
.end
