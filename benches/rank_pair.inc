* CODE
* The tester holds code 0, so every cell sits on outn until the select and the array is quiet.
rcode0 code0 0 50
rcode1 code1 0 50
rcode2 code2 0 50
rcode3 code3 0 50
rcode4 code4 0 50
rcode5 code5 0 50
rcode6 code6 0 50
rcode7 code7 0 50

* TRIM SINK ON D5
* Long devices keep the mirror ratio near one with 1 V between the two drains.
* The reference's 100 Mohm output resistance goes to ground. Across the source it would leak 14 nA into
* the mirror and leave the cells 0.045% apart with the sink switched off.
isink vdda sink_ref {sink_frac*31.25u}
rsink sink_ref 0 100meg
xsinkd sink_ref sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkm xdut.d5 sink_ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test_go rises at 52 ns, after the reset and the first codes, so the select edge S is 65 ns, the
* kept decisions are at S + 128 and S + 260 cycles (1345 ns and 2665 ns) and test_done rises at
* S + 264 (2705 ns). post_rank.py places its windows from S, which it takes as 65 ns unless
* --select-ns says otherwise.
* Device bypass is off because it left the cell currents up to 0.03% stale. chgtol relaxes the
* step control on every capacitance holding less than 1 pC, all but the pads and the bias
* decoupling, and moved no figure of the pair test by more than its resolution (doc/run_time.md).
.options reltol=1e-4 klu bypass=0 chgtol=1e-12
.tran 1n 2720n

* XSPICE sets trtol to 1 in every deck with A devices, and xtrtol gives the default of 7
* back. No figure of the pair test moved by more than its resolution (doc/run_time.md).
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(xdut.cala) v(xdut.calb) v(outp) v(outn) v(vdda) v(test_first) v(test_second) v(test_done)
run
rusage all
wrdata rank.txt v(xdut.cala) v(xdut.calb) v(outp) v(outn) v(vdda) v(test_first) v(test_second) v(test_done)
.endc
