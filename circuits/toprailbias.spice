* toprailbias
.subckt toprailbias vdd vss pd rng1 rng0 trim4 trim3 trim2 trim1 trim0 out0 out1 out2 out3 bg

* Pin inputs
* pd's input runs always and makes off and on for every block. The range inputs run only while
* the part is on, because their pulls are released in power-down, where a pin may float. Each
* trim pin drives one switch gate and needs no input of its own
Xpin_pd vdd vss pd vdd vss off on steady pin_input
Xpin_rng1 vdd vss rng1 on off range1 range1b steady pin_input
Xpin_rng0 vdd vss rng0 on off range0 range0b steady pin_input

* Pulls to the defaults, pd low, range 01 and trim 01110
* Every pull but pd's is released in power-down, where the pins are driven. The pull-downs of pd
* and rng1 hold a pin read low firmly and draw only tens of nanoamperes from a driver that holds
* the pin high; the trim pull-downs are firm whenever the part is on
Xpull_pd vdd vss pd vdd on pull_down
Xpull_rng1 vdd vss rng1 on range1b pull_down
Xpull_rng0 vdd vss rng0 off pull_up
Xpull_trim4 vdd vss trim4 on on pull_down
Xpull_trim3 vdd vss trim3 off pull_up
Xpull_trim2 vdd vss trim2 off pull_up
Xpull_trim1 vdd vss trim1 off pull_up
Xpull_trim0 vdd vss trim0 on on pull_down

* Blocks
Xcore vdd vss off on is knee refa hdrm core
Xtrim vdd vss off is itrim sense trim4 trim3 trim2 trim1 trim0 trim_mirror
Xlegs vdd vss on range1b range0b itrim out0 out1 out2 out3 sense output_legs
Xbiasgood vdd vss off on refa knee hdrm sense steady bg biasgood

* Wire loads
* Estimated routing at 1 fF for every 10 um of planned route between the blocks
Cw_is is vss 6f
Cw_itrim itrim vss 8f
Cw_refa refa vss 10f
Cw_knee knee vss 8f
Cw_hdrm hdrm vss 8f
Cw_sense sense vss 8f
Cw_off off vss 30f
Cw_on on vss 30f
Cw_steady steady vss 20f
Cw_range1b range1b vss 6f
Cw_range0b range0b vss 6f
Cw_pd pd vss 4f
Cw_rng1 rng1 vss 4f
Cw_rng0 rng0 vss 4f
Cw_trim4 trim4 vss 4f
Cw_trim3 trim3 vss 4f
Cw_trim2 trim2 vss 4f
Cw_trim1 trim1 vss 4f
Cw_trim0 trim0 vss 4f
Cw_out0 out0 vss 4f
Cw_out1 out1 vss 4f
Cw_out2 out2 vss 4f
Cw_out3 out3 vss 4f
Cw_bg bg vss 4f
.ends toprailbias
