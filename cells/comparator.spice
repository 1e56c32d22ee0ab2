.subckt comparator cala calb comp_clk q vtail vdda vss

* The preamp sees calb on its positive input, so q rises when V(cala) < V(calb).
xload cala calb vdda cal_load
xpre calb cala prep pren vtail vdda vss preamp
xlatch prep pren comp_clk latp latn vdda vss strongarm
xhold latn latp q vdda vss rs_latch

* ESTIMATED WIRING
cwp prep vss 10f
cwn pren vss 10f
cwlp latp vss 3f
cwln latn vss 3f
.ends
