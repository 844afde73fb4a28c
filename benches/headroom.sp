toprailbias core at low rail against bias-good's headroom copy
.include circuits/core.spice
Vrail vin 0 {vdd}
Rrail vin vdd 10

* Core, power-down released
xcore vdd 0 0 vdd is knee refa hdrm core

* Trim mirror at code 14 as the load of is, from its own netlist, its output and reference on the rail
.include circuits/trim_mirror.spice
Vmeas is is_load 0
Xtrim vdd 0 0 is_load vdd vdd 0 vdd vdd vdd 0 trim_mirror

* Bias-good as the load of refa, knee and hdrm, from its own netlist, powered and running
* Its rail detector is held released, because it trips above the replica and would hide it
.include circuits/biasgood.spice
Xbg vdd 0 0 vdd refa knee hdrm sense steady bg biasgood
Vrelease xbg.rail_low 0 0

.control
save i(vmeas) v(xbg.room) v(vdd)
dc vrail 0.5 2.7 0.01
wrdata headroom.txt i(vmeas) v(xbg.room) v(vdd)
.endc
.end
