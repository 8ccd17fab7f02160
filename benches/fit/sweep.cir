ACM fit sweeps of $model at the $corner corner
.lib "$library" $corner
.temp $temperature

* gate and drain sources give VGS and VDS of an nfet, VSG and VSD of a pfet
vsupply supply 0 $supply
vg $gate_plus $gate_minus 0
vd $drain_plus $drain_minus $vds
$devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vg $vgs_start $vgs_stop $vgs_step vd $vds_low $vds_high $vds_step
wrdata transfer.txt $currents
dc vd $vds_start $vds_stop $vds_sweep_step vg $vgs_low $vgs_high $vgs_output_step
wrdata output.txt $currents
quit
.endc

.end
