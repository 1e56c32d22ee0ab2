rank on the comparator path, one pair test of cells 5 and 9 with cell 5 made 0.5% larger by a sink on d5
.param tdelay=0.3n go_at=52n pair_a=5 pair_b=9 sink_frac=0.005
.include cells/comparator.spice
.include benches/rank_path.spice
.include benches/logic_cosim.spice
.include benches/dac_harness.inc

* The logic's on[], sa[] and sb[] outputs of the held cells end on their bridge resistors.
xdut iref clk clk_en comp_clk on5 on9 sa5 sb5 sa9 sb9 outp outn q vdda vddd 0 rank_path

.include benches/rank_pair.inc
.end
