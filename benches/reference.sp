* reference: the reference loop on the master array and switches, I_REF against V_REF over R_R as drawn, loop phase margin, supply change and bias levels

.include $ROOT/benches/reference.inc

vdd VDD 0 {vdd}
vdump DUMP 0 {vdd}

.control
set num_threads=1

* operating point at this corner's supply
op
let iref = i(vrlo)
let err = 100 * abs(iref / i(vlo) - 1)
let ratio = 100 * (i(vrep) / (4 * iref) - 1)
let iref_ua_v = 1e6 * iref
let drawn_ua_v = 1e6 * i(vlo)
set iref_ua = "$&iref_ua_v"
set drawn_ua = "$&drawn_ua_v"
set iref_error_pct = "$&err"
set ratio_pct = "$&ratio"
set vgm_v = "$&v(VGM)"
set vbm_v = "$&v(VBM)"
set vgl_v = "$&v(VGL)"
set vbl_v = "$&v(VBL)"
set x_v = "$&v(xloop.X)"
set rd_v = "$&v(RDL)"
set dr_v = "$&v(DR)"
let idd = -1e6 * i(vdd)
set idd_ua = "$&idd"

* loop gain
ac dec 20 1 100meg
let t = -i(vrep) / i(vmir)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac loop_gain_db find tdb at=1
let above = mean(tdb gt 0) * length(tdb)
set loop_phase_margin_deg = 0
set loop_ugf_hz = 0
if above > 0
  if above < length(tdb)
    meas ac ugf when tdb=0 fall=1
    meas ac phase_ugf find tph when tdb=0 fall=1
    let margin = 180 + phase_ugf
    set loop_phase_margin_deg = "$&margin"
    set loop_ugf_hz = "$&ugf"
  end
end

* I_REF at 3.0 and 3.6 V
alter vdd dc = 3.0
alter vdump dc = 3.0
op
let i30 = i(vrlo)
set i30_text = "$&i30"
alter vdd dc = 3.6
alter vdump dc = 3.6
op
let change = 100 * abs(i(vrlo) / $i30_text - 1)
set iref_supply_change_pct = "$&change"

echo "iref_ua = $iref_ua"
echo "drawn_ua = $drawn_ua"
echo "iref_error_pct = $iref_error_pct"
echo "ratio_pct = $ratio_pct"
echo "loop_phase_margin_deg = $loop_phase_margin_deg"
echo "loop_ugf_hz = $loop_ugf_hz"
echo "iref_supply_change_pct = $iref_supply_change_pct"
echo "vgm_v = $vgm_v"
echo "vbm_v = $vbm_v"
echo "vgl_v = $vgl_v"
echo "vbl_v = $vbl_v"
echo "x_v = $x_v"
echo "rd_v = $rd_v"
echo "dr_v = $dr_v"
echo "idd_ua = $idd_ua"
.endc
.end
