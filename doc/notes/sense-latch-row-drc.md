# Magic DRC errors in the redrawn sense latch rows

## Failure

The first run of the redrawn layout/sense_amp.tcl reported 10 Magic DRC errors:
metal1 spacing (met1.2) between the xl via and the vss shield at the top of the
second input row, and li spacing (li.3) at the gate contacts of the latch NMOS.
Once the latch NMOS units were 3 um tall, 6 more errors followed (licon.9 with
psdm.5a) between their gate contacts and the tap row above them.

## Cause

The xl track was placed 0.4 um above the shield, which left 0.125 um between
the via's metal1 pad and the shield. The gate contacts sat just under the
metal1 track that the script ran their li stubs up to, and the stub left a
0.005 um gap to the contact's li. The taller units then put their poly contacts
about 0.19 um from the tap's p-diffusion, where 0.235 um is needed.

## Fix

The latch NMOS tracks start 0.05 um higher and run at a 0.43 um pitch, so the
units sit 0.14 um lower. Each gate takes its metal2 stub straight off its own
contact bar instead of a track above it. Magic's DRC count is zero.
