* Azolock clock generator macro

.subckt azolock avdd avss dvdd dvss ref pd force_hi force_lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 fb rst

* wake-up sequence and gated reference
xseq dvdd dvss pd ref refg init initb rst rstb sequencer

* phase detector and feedback divider
xpfd dvdd dvss refg fb rst up upb dn dnb pfd
xdiv dvdd dvss ph0 rst fb divider

* analog core; force_hi and force_lo come from the test controller, which counts fb from rst's fall
xcore avdd avss pd up upb dn dnb init initb force_hi force_lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 core

.ends azolock
