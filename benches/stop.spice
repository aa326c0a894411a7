* valleys of the output to wait for: a whole regulation cycle at the typical corner, the first valley elsewhere
.param valleys = {(vdd == 1.8 && MC_MM_SWITCH == 0) ? 2 : 1}
