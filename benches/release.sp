* vitreg release: output recovery after a 5 mA load is released
* ------------------------------------------------------------------------------
* release.sp                        load released from 5 mA in 100 ns
* ------------------------------------------------------------------------------

.include benches/core_fixture.inc

vtie  vout fb 0
iload vout 0 pwl(0 5m 20u 5m 20.1u 0)

* Only the bleed discharges the output after the release, at about
* 0.4 mV/us, so the run lasts 1 ms past the edge. The 100 ns step cap keeps
* that short, and trtol = 1 refines the steps around the overshoot (within
* 1% of a run with a 10 ns cap).
.option trtol=1

.control
save vout
tran 100n 1020u
set wr_singlescale
set wr_vecnames
wrdata release.txt vout
.endc
.end
