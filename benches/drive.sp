TUSK drive bench: saturation current and on-resistance of the output pair
.include ../cells/tusk_buffer.spice
vhs vhs 0 {vhs}
vlow low 0 0

* output high: PMOS on, its drain held at 0 V, then 0.1 V below vhs
xhigh vhs a_n_high out_high pg_high ng_high vhs 0 tusk_buffer
vout_high out_high 0 0

* output low: NMOS on, its drain held at vhs, then at 0.1 V
xlow low a_n_low out_low pg_low ng_low vhs 0 tusk_buffer
vout_low out_low 0 {vhs}

.control
set num_threads=1
op
let pmos_idsat_ma = i(vout_high) * 1e3
let nmos_idsat_ma = -i(vout_low) * 1e3
echo "pmos_idsat_ma = $&pmos_idsat_ma"
echo "nmos_idsat_ma = $&nmos_idsat_ma"
let near_vhs = v(vhs) - 0.1
alter vout_high = $&near_vhs
alter vout_low = 0.1
op
let pmos_ron_ohm = 0.1 / i(vout_high)
let nmos_ron_ohm = -0.1 / i(vout_low)
echo "pmos_ron_ohm = $&pmos_ron_ohm"
echo "nmos_ron_ohm = $&nmos_ron_ohm"
.endc
.end
