Charge pump currents over the filter range

* stand in for the supply and bias
Vavdd avdd 0 {vdd}
Inbias avdd nbias 10u
XMnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Inflat avdd nflat 10.9u
XMnflat nflat nflat 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Ipbias pbias 0 10u
XMpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1 m=1
Ivcm avdd vcm 10u
Rvcm vcm 0 60k

* drive the pump logic through 1 kohm
Vpd pdsource 0 0
Rpd pdsource pd 1k
Vup upsource 0 0
Rup upsource up 1k
Vupb upbsource 0 {vdd}
Rupb upbsource upb 1k
Vdn dnsource 0 0
Rdn dnsource dn 1k
Vdnb dnbsource 0 {vdd}
Rdnb dnbsource dnb 1k

* hold fp minus fn and leave the common mode to the cmfb
Vdiff fp fn 0

xpump avdd 0 pd up upb dn dnb cmctl nflat pbias fp fn chargepump
xcmfb avdd 0 pd fp fn vcm nbias cmctl cmfb

.control
set num_threads=1
op
let supply = v(avdd)
set vddv = $&supply
set worst = 0
foreach index 0 1 2
  if $index eq 0
    set vd = -0.5
  end
  if $index eq 1
    set vd = 0
  end
  if $index eq 2
    set vd = 0.5
  end
  alter vdiff dc = $vd
  * run up only
  alter vup dc = $vddv
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vddv
  op
  let value = i(vdiff)*1e6
  set iup = $&value
  let value = (v(fp)+v(fn))/2
  set cmup = $&value
  let value = v(fp)
  set fplevel = $&value
  * run dn only
  alter vup dc = 0
  alter vupb dc = $vddv
  alter vdn dc = $vddv
  alter vdnb dc = 0
  op
  let value = -i(vdiff)*1e6
  set idn = $&value
  let value = (v(fp)+v(fn))/2
  set cmdn = $&value
  * run both on
  alter vup dc = $vddv
  alter vupb dc = 0
  op
  let iboth = i(vdiff)*1e6
  let up = $iup
  let down = $idn
  let mismatch = 200*(up-down)/(up+down)
  let worst = $worst
  if abs(mismatch) gt worst
    let worst = abs(mismatch)
  end
  set worst = $&worst
  echo "fp_$index = $fplevel"
  echo "icp_up_$index = $iup"
  echo "icp_dn_$index = $idn"
  echo "icp_both_$index = $&iboth"
  echo "mismatch_pct_$index = $&mismatch"
  echo "cm_up_$index = $cmup"
  echo "cm_dn_$index = $cmdn"
end
echo "mismatch_pct = $worst"
.endc
.end
