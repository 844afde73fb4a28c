* toprailbias
.subckt toprailbias vdd vss pd rng1 rng0 trim4 trim3 trim2 trim1 trim0 out0 out1 out2 out3 bg

* Blocks
Xcore vdd vss pd pdb is knee refa hdrm core
Xtrim vdd vss pd pdb is itrim trim4 trim3 trim2 trim1 trim0 trim_mirror
Xlegs vdd vss pd pdb rng1 rng0 itrim out0 out1 out2 out3 sense output_legs
Xbiasgood vdd vss pd pdb refa knee hdrm sense bg biasgood

* Wire loads
* Estimated routing at 1 fF for every 10 um of planned route between the blocks
Cw_is is vss 6f
Cw_itrim itrim vss 8f
Cw_refa refa vss 10f
Cw_knee knee vss 8f
Cw_hdrm hdrm vss 8f
Cw_sense sense vss 6f
Cw_pd pd vss 20f
Cw_pdb pdb vss 20f
Cw_out0 out0 vss 4f
Cw_out1 out1 vss 4f
Cw_out2 out2 vss 4f
Cw_out3 out3 vss 4f
Cw_bg bg vss 4f
.ends toprailbias
