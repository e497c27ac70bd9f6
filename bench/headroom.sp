Headroom of the control path and replica

.include ../spice/vco.spice
.include ../spice/ring.spice

.param control=0
.csparam level={vdd / 2}

vavdd avdd 0 {vdd}
vpd pd 0 0
xbias avdd 0 pd nbias pbias nflat vcm vsw bias

* fp and fn forced around vcm
vcontrol control 0 0
bfp fp 0 v=v(vcm) + v(control) / 2
bfn fn 0 v=v(vcm) - v(control) / 2

xvco avdd 0 pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

* pump with up and dn both on, so every source and sink conducts into fp and fn
vhigh high 0 {vdd}
vlow low 0 0
xpump avdd 0 pd high low high low cmctl nflat pbias fp fn chargepump
xcmfb avdd 0 pd fp fn vcm nbias cmctl cmfb

* phase load
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f

.ic v(xvco.xring.outp0)=0.5 v(xvco.xring.outn0)=0

* the ring in the oscillator is the extracted core, whose devices are numbered by Magic: ictl is read at the OTA's
* output devices, and the replica's own headroom on a schematic copy fed with that current (gates draw no current, so
* the copy's operating point is the core replica's)
iictlcopy pctlcopy 0 0
xrepcopy avdd 0 pd pctlcopy vsw nbias nbncopy replica

.save v(ph0) v(vcm) v(control) @n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids]

.control
set num_threads=1
* Shell variables carry values between analyses, because each analysis starts a new plot.
set worst = 1000

* balance, then the replica copy at the same control current
op
let ictlcentre = abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] + @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids])
set ictlcentre = "$&ictlcentre"
alter iictlcopy dc = $ictlcentre
op
let ota_tailp = (abs(@n.xvco.xota.xmntailp.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmntailp.nsg13_lv_nmos[vdss])) * 1000
echo "ota_tailp_balance_mv = $&ota_tailp"
if ota_tailp < $worst
  set worst = "$&ota_tailp"
end
let ota_tailn = (abs(@n.xvco.xota.xmntailn.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmntailn.nsg13_lv_nmos[vdss])) * 1000
echo "ota_tailn_balance_mv = $&ota_tailn"
if ota_tailn < $worst
  set worst = "$&ota_tailn"
end
let ota_pairp = (abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[vdss])) * 1000
echo "ota_pairp_balance_mv = $&ota_pairp"
if ota_pairp < $worst
  set worst = "$&ota_pairp"
end
let ota_pairn = (abs(@n.xvco.xota.xmnpairn.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnpairn.nsg13_lv_nmos[vdss])) * 1000
echo "ota_pairn_balance_mv = $&ota_pairn"
if ota_pairn < $worst
  set worst = "$&ota_pairn"
end
let ota_floor = (abs(@n.xvco.xota.xmnfloor.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnfloor.nsg13_lv_nmos[vdss])) * 1000
echo "ota_floor_balance_mv = $&ota_floor"
if ota_floor < $worst
  set worst = "$&ota_floor"
end
let ota_floorcas = (abs(@n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[vdss])) * 1000
echo "ota_floorcas_balance_mv = $&ota_floorcas"
if ota_floorcas < $worst
  set worst = "$&ota_floorcas"
end
let pump_sourcep = (abs(@n.xpump.xmpsourcep.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmpsourcep.nsg13_lv_pmos[vdss])) * 1000
echo "pump_sourcep_balance_mv = $&pump_sourcep"
if pump_sourcep < $worst
  set worst = "$&pump_sourcep"
end
let pump_sourcen = (abs(@n.xpump.xmpsourcen.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmpsourcen.nsg13_lv_pmos[vdss])) * 1000
echo "pump_sourcen_balance_mv = $&pump_sourcen"
if pump_sourcen < $worst
  set worst = "$&pump_sourcen"
end
let pump_footp = (abs(@n.xpump.xmnfootp.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmnfootp.nsg13_lv_nmos[vdss])) * 1000
echo "pump_footp_balance_mv = $&pump_footp"
if pump_footp < $worst
  set worst = "$&pump_footp"
end
let pump_trimp = (abs(@n.xpump.xmntrimp.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmntrimp.nsg13_lv_nmos[vdss])) * 1000
echo "pump_trimp_balance_mv = $&pump_trimp"
if pump_trimp < $worst
  set worst = "$&pump_trimp"
end
let pump_cascodep = (abs(@n.xpump.xmncascodep.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmncascodep.nsg13_lv_nmos[vdss])) * 1000
echo "pump_cascodep_balance_mv = $&pump_cascodep"
if pump_cascodep < $worst
  set worst = "$&pump_cascodep"
end
let pump_footn = (abs(@n.xpump.xmnfootn.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmnfootn.nsg13_lv_nmos[vdss])) * 1000
echo "pump_footn_balance_mv = $&pump_footn"
if pump_footn < $worst
  set worst = "$&pump_footn"
end
let pump_trimn = (abs(@n.xpump.xmntrimn.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmntrimn.nsg13_lv_nmos[vdss])) * 1000
echo "pump_trimn_balance_mv = $&pump_trimn"
if pump_trimn < $worst
  set worst = "$&pump_trimn"
end
let pump_cascoden = (abs(@n.xpump.xmncascoden.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmncascoden.nsg13_lv_nmos[vdss])) * 1000
echo "pump_cascoden_balance_mv = $&pump_cascoden"
if pump_cascoden < $worst
  set worst = "$&pump_cascoden"
end
let replica_diode = (abs(@n.xrepcopy.xmdiode.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmdiode.nsg13_lv_pmos[vdss])) * 1000
echo "replica_diode_balance_mv = $&replica_diode"
if replica_diode < $worst
  set worst = "$&replica_diode"
end
let replica_tail = (abs(@n.xrepcopy.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmtail.nsg13_lv_pmos[vdss])) * 1000
echo "replica_tail_balance_mv = $&replica_tail"
if replica_tail < $worst
  set worst = "$&replica_tail"
end
let replica_diodeload = (abs(@n.xrepcopy.xmdiodeload.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmdiodeload.nsg13_lv_nmos[vdss])) * 1000
echo "replica_diodeload_balance_mv = $&replica_diodeload"
if replica_diodeload < $worst
  set worst = "$&replica_diodeload"
end
let replica_sourceload = (abs(@n.xrepcopy.xmsourceload.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmsourceload.nsg13_lv_nmos[vdss])) * 1000
echo "replica_sourceload_balance_mv = $&replica_sourceload"
if replica_sourceload < $worst
  set worst = "$&replica_sourceload"
end
let replica_amptail = (abs(@n.xrepcopy.xmamptail.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmamptail.nsg13_lv_nmos[vdss])) * 1000
echo "replica_amptail_balance_mv = $&replica_amptail"
if replica_amptail < $worst
  set worst = "$&replica_amptail"
end
let replica_ampsense = (abs(@n.xrepcopy.xmampsense.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmampsense.nsg13_lv_nmos[vdss])) * 1000
echo "replica_ampsense_balance_mv = $&replica_ampsense"
if replica_ampsense < $worst
  set worst = "$&replica_ampsense"
end
let replica_ampref = (abs(@n.xrepcopy.xmampref.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmampref.nsg13_lv_nmos[vdss])) * 1000
echo "replica_ampref_balance_mv = $&replica_ampref"
if replica_ampref < $worst
  set worst = "$&replica_ampref"
end
let replica_mirror = (abs(@n.xrepcopy.xmmirror.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmmirror.nsg13_lv_pmos[vdss])) * 1000
echo "replica_mirror_balance_mv = $&replica_mirror"
if replica_mirror < $worst
  set worst = "$&replica_mirror"
end
let replica_mirrorout = (abs(@n.xrepcopy.xmmirrorout.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmmirrorout.nsg13_lv_pmos[vdss])) * 1000
echo "replica_mirrorout_balance_mv = $&replica_mirrorout"
if replica_mirrorout < $worst
  set worst = "$&replica_mirrorout"
end

* ring frequency at balance, for the control current of 800 MHz
tran 20p 60n
let first = 0
let last = 0
meas tran first when v(ph0)=level rise=1 td=40n
meas tran last when v(ph0)=level rise=9 td=40n
let centre_mhz = 0
if last > first
  let centre_mhz = 8 / (last - first) / 1e6
end
echo "centre_mhz = $&centre_mhz"
set centre_mhz = "$&centre_mhz"

* lock point, where ictl is the 800 MHz current (the ring is taken as linear in ictl)
let target = $ictlcentre * 800 / $centre_mhz
set target = "$&target"
dc vcontrol -0.4 0.6 0.01
let ictl = abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] + @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids])
let lock = 0.6
let index = length(ictl) - 1
while index > 0
  if ictl[index - 1] < $target
    if ictl[index] >= $target
      let lock = v(control)[index - 1] + 0.01 * ($target - ictl[index - 1]) / (ictl[index] - ictl[index - 1])
    end
  end
  let index = index - 1
end
let target_ua = $target * 1e6
echo "ictl_800_ua = $&target_ua"
echo "lock_control_v = $&lock"
set lock = "$&lock"
alter vcontrol dc = $lock
op
let ictlnow = abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] + @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids])
alter iictlcopy dc = $&ictlnow
op
let ota_tailp = (abs(@n.xvco.xota.xmntailp.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmntailp.nsg13_lv_nmos[vdss])) * 1000
echo "ota_tailp_lock_mv = $&ota_tailp"
if ota_tailp < $worst
  set worst = "$&ota_tailp"
end
let ota_tailn = (abs(@n.xvco.xota.xmntailn.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmntailn.nsg13_lv_nmos[vdss])) * 1000
echo "ota_tailn_lock_mv = $&ota_tailn"
if ota_tailn < $worst
  set worst = "$&ota_tailn"
end
let ota_pairp = (abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[vdss])) * 1000
echo "ota_pairp_lock_mv = $&ota_pairp"
if ota_pairp < $worst
  set worst = "$&ota_pairp"
end
let ota_pairn = (abs(@n.xvco.xota.xmnpairn.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnpairn.nsg13_lv_nmos[vdss])) * 1000
echo "ota_pairn_lock_mv = $&ota_pairn"
if ota_pairn < $worst
  set worst = "$&ota_pairn"
end
let ota_floor = (abs(@n.xvco.xota.xmnfloor.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnfloor.nsg13_lv_nmos[vdss])) * 1000
echo "ota_floor_lock_mv = $&ota_floor"
if ota_floor < $worst
  set worst = "$&ota_floor"
end
let ota_floorcas = (abs(@n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[vds]) - abs(@n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[vdss])) * 1000
echo "ota_floorcas_lock_mv = $&ota_floorcas"
if ota_floorcas < $worst
  set worst = "$&ota_floorcas"
end
let pump_sourcep = (abs(@n.xpump.xmpsourcep.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmpsourcep.nsg13_lv_pmos[vdss])) * 1000
echo "pump_sourcep_lock_mv = $&pump_sourcep"
if pump_sourcep < $worst
  set worst = "$&pump_sourcep"
end
let pump_sourcen = (abs(@n.xpump.xmpsourcen.nsg13_lv_pmos[vds]) - abs(@n.xpump.xmpsourcen.nsg13_lv_pmos[vdss])) * 1000
echo "pump_sourcen_lock_mv = $&pump_sourcen"
if pump_sourcen < $worst
  set worst = "$&pump_sourcen"
end
let pump_footp = (abs(@n.xpump.xmnfootp.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmnfootp.nsg13_lv_nmos[vdss])) * 1000
echo "pump_footp_lock_mv = $&pump_footp"
if pump_footp < $worst
  set worst = "$&pump_footp"
end
let pump_trimp = (abs(@n.xpump.xmntrimp.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmntrimp.nsg13_lv_nmos[vdss])) * 1000
echo "pump_trimp_lock_mv = $&pump_trimp"
if pump_trimp < $worst
  set worst = "$&pump_trimp"
end
let pump_cascodep = (abs(@n.xpump.xmncascodep.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmncascodep.nsg13_lv_nmos[vdss])) * 1000
echo "pump_cascodep_lock_mv = $&pump_cascodep"
if pump_cascodep < $worst
  set worst = "$&pump_cascodep"
end
let pump_footn = (abs(@n.xpump.xmnfootn.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmnfootn.nsg13_lv_nmos[vdss])) * 1000
echo "pump_footn_lock_mv = $&pump_footn"
if pump_footn < $worst
  set worst = "$&pump_footn"
end
let pump_trimn = (abs(@n.xpump.xmntrimn.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmntrimn.nsg13_lv_nmos[vdss])) * 1000
echo "pump_trimn_lock_mv = $&pump_trimn"
if pump_trimn < $worst
  set worst = "$&pump_trimn"
end
let pump_cascoden = (abs(@n.xpump.xmncascoden.nsg13_lv_nmos[vds]) - abs(@n.xpump.xmncascoden.nsg13_lv_nmos[vdss])) * 1000
echo "pump_cascoden_lock_mv = $&pump_cascoden"
if pump_cascoden < $worst
  set worst = "$&pump_cascoden"
end
let replica_diode = (abs(@n.xrepcopy.xmdiode.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmdiode.nsg13_lv_pmos[vdss])) * 1000
echo "replica_diode_lock_mv = $&replica_diode"
if replica_diode < $worst
  set worst = "$&replica_diode"
end
let replica_tail = (abs(@n.xrepcopy.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmtail.nsg13_lv_pmos[vdss])) * 1000
echo "replica_tail_lock_mv = $&replica_tail"
if replica_tail < $worst
  set worst = "$&replica_tail"
end
let replica_diodeload = (abs(@n.xrepcopy.xmdiodeload.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmdiodeload.nsg13_lv_nmos[vdss])) * 1000
echo "replica_diodeload_lock_mv = $&replica_diodeload"
if replica_diodeload < $worst
  set worst = "$&replica_diodeload"
end
let replica_sourceload = (abs(@n.xrepcopy.xmsourceload.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmsourceload.nsg13_lv_nmos[vdss])) * 1000
echo "replica_sourceload_lock_mv = $&replica_sourceload"
if replica_sourceload < $worst
  set worst = "$&replica_sourceload"
end
let replica_amptail = (abs(@n.xrepcopy.xmamptail.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmamptail.nsg13_lv_nmos[vdss])) * 1000
echo "replica_amptail_lock_mv = $&replica_amptail"
if replica_amptail < $worst
  set worst = "$&replica_amptail"
end
let replica_ampsense = (abs(@n.xrepcopy.xmampsense.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmampsense.nsg13_lv_nmos[vdss])) * 1000
echo "replica_ampsense_lock_mv = $&replica_ampsense"
if replica_ampsense < $worst
  set worst = "$&replica_ampsense"
end
let replica_ampref = (abs(@n.xrepcopy.xmampref.nsg13_lv_nmos[vds]) - abs(@n.xrepcopy.xmampref.nsg13_lv_nmos[vdss])) * 1000
echo "replica_ampref_lock_mv = $&replica_ampref"
if replica_ampref < $worst
  set worst = "$&replica_ampref"
end
let replica_mirror = (abs(@n.xrepcopy.xmmirror.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmmirror.nsg13_lv_pmos[vdss])) * 1000
echo "replica_mirror_lock_mv = $&replica_mirror"
if replica_mirror < $worst
  set worst = "$&replica_mirror"
end
let replica_mirrorout = (abs(@n.xrepcopy.xmmirrorout.nsg13_lv_pmos[vds]) - abs(@n.xrepcopy.xmmirrorout.nsg13_lv_pmos[vdss])) * 1000
echo "replica_mirrorout_lock_mv = $&replica_mirrorout"
if replica_mirrorout < $worst
  set worst = "$&replica_mirrorout"
end

echo "worst_mv = $worst"
.endc

.end
