square-law sizing case, $model at vgs = $vgs V, drain loaded by $r_load ohm to $vdd V
.include "$card"

vgs gate 0 $vgs
$branches

.control
set num_threads=1
op
$prints
quit
.endc

.end
