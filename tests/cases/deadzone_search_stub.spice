* Stand-ins for the deadzone search tests. The comparator keeps the real cal loads and decides
* without memory, with an input offset of stub_offset volts (positive: calA must carry more).
.param stub_offset=0 stub_stuck=0

.subckt comparator cala calb comp_clk q vtail vdda vss
rla cala vdda 10k
rlb calb vdda 10k
bq qi vss v = (1 - stub_stuck)*V(vdda,vss)*0.5*(1 + tanh((V(calb) - V(cala) - stub_offset)/1u))
rq qi q 1k
.ends

.subckt bias_gen iref vbn vbc vtail vdda vss
rref iref vss 20k
rbn vbn vss 1meg
rbc vbc vss 1meg
rtail vtail vss 1meg
.ends
