* deck_mixer_load.spice   mixer load of plain resistors, 100 ohm a side

.subckt mixer_load P N VSS
rp       P     VSS   100
rn       N     VSS   100
.ends mixer_load
