Azolock lock from power-down release

.param ripple=0 refdelay=3n pdhigh=1 pdrelease=20n
.include macro_fixture.sp

* every filter node at 0 V after a long power-down
.ic v(xdut.xcore.fp)=0 v(xdut.xcore.fn)=0 v(xdut.xcore.xfilter.platep)=0 v(xdut.xcore.xfilter.platen)=0

.save v(ref) v(pd) v(ph0) v(xdut.xcore.fp) v(xdut.xcore.fn) v(xdut.xcore.vcm) v(rst)

.control
set num_threads=1
* at most 20 ps a step: the ring edges still take several steps, and the run fits its time on the extracted core
tran 5p 520n 0 20p
set wr_singlescale
set wr_vecnames
wrdata release.txt v(ref) v(pd) v(ph0) v(xdut.xcore.fp) v(xdut.xcore.fn) v(xdut.xcore.vcm) v(rst)
.endc

.end
