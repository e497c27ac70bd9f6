Azolock power-down current

.param ripple=0 refdelay=3n pdhigh=1 pdrelease=1u
.include macro_fixture.sp

.save i(vavdd) i(vdvdd) v(pd) v(ref)

* the KLU solver gives the default solver's results sooner (about 11% on the whole macro)
.options klu

.control
set num_threads=1
tran 20p 300n
meas tran avdd_current avg i(vavdd) from=100n to=300n
meas tran dvdd_current avg i(vdvdd) from=100n to=300n
let total = -(avdd_current + dvdd_current) * 1e6
let analog = -avdd_current * 1e6
let logic = -dvdd_current * 1e6
echo "current_ua = $&total"
echo "avdd_ua = $&analog"
echo "dvdd_ua = $&logic"
.endc

.end
