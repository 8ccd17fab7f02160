gm/ID of $model at the OTA input pair point, $corner corner
.lib "$library" $corner
.temp $temperature

vsupply supply 0 $supply
vg $gate_plus $gate_minus 0
vd $drain_plus $drain_minus $vds
$devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vg $vgs_start $vgs_stop $vgs_step
wrdata check.txt $currents
quit
.endc

.end
