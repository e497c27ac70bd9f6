# The headroom bench lost its replica probes with the extracted core

`signoff sim signoff/azolock.toml headroom` at the three corners stopped at once on 2026-12-24 with "no such device or
model name n.xvco.xring.xreplica.xmdiode.nsg13_lv_pmos" and 34 more. The bench reads ictl and the replica's Vds minus
Vdsat from the replica's devices by their schematic names, and since the cell ring carries its layout in the models
configuration, every bench gets the extracted core, whose devices are numbered by Magic. The supply bench met the same
fault earlier and now reads ictl from the OTA's output devices.

Fix: the bench reads ictl at the OTA's output devices (pair and floor cascode), as the supply bench does, and reads the
replica's headroom on a schematic copy of the replica fed with that current by a second op at balance and at the lock
point. Gates draw no current, so the copy's operating point is that of the core's replica. At typical
(`signoff sim signoff/azolock.toml headroom --corner typ_1p20V_25C`, 2026-12-24, extracted core) every tail, pair,
source and replica device is in saturation at balance and at the lock point (the replica's amplifier tail by 23 mV,
the OTA tails by 55 mV), except the pump's self-biased cascode feet, which run in triode by design (-67 and -50 mV);
the slow and fast corners were not run again.
