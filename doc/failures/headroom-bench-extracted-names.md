# The headroom bench lost its replica probes with the extracted core

`signoff sim signoff/azolock.toml headroom` at the three corners stopped at once on 2026-12-24 with "no such device or
model name n.xvco.xring.xreplica.xmdiode.nsg13_lv_pmos" and 34 more. The bench reads ictl and the replica's Vds minus
Vdsat from the replica's devices by their schematic names, and since the cell ring carries its layout in the models
configuration, every bench gets the extracted core, whose devices are numbered by Magic. The supply bench met the same
fault earlier and now reads ictl from the OTA's output devices.

Not fixed yet: the bench needs ictl from the OTA, as the supply bench takes it, and a schematic copy of the replica fed
with that current for the replica's own headroom. Until then the headroom figures in `doc/crossings.md` and the open
item headroom_row are those of the schematic core.
