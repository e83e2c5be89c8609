* opamp: the reference loop's op-amp on the master array's gate line, gain over the output window, unity-feedback phase margin, supply shift of the offset

.param vref = 1.2
* V_REF less the array's gate voltage at tt (benches/array.sp)
.param vshift = 0.243

.include $ROOT/benches/rref.inc

vgnd VSS 0 0
vdd VDD 0 {vdd}
vinp INP 0 {vref}

* bias pin fed with this corner's I_REF, V_REF over R_R
fib IBIAS 0 vlo 1

* load: the master array, every drain held at 0.6 V as the on-switches hold them
vhold HOLD 0 0.6
xarr HOLD HOLD HOLD HOLD HOLD HOLD HOLD HOLD VGM VSS master_array

* unity feedback through a level shift; vinj breaks the loop for AC
vsh FB VGM {vshift}
vinj FB INN dc 0 ac 1
xdut INP INN VGM IBIAS VDD VSS opamp

.option klu gshunt=1e-12 reltol=1e-5

.control
set num_threads=1

* each figure is kept in a variable, which later analyses' plots can read
* operating point at the nominal output
op
let offset = 1000 * (v(INN) - v(INP))
let iref = 1e6 * i(vlo)
set vgm_v = "$&v(VGM)"
set offset_mv = "$&offset"
set tail_v = "$&v(xdut.TAIL)"
set mirror_v = "$&v(xdut.DA)"
set iref_ua = "$&iref"
let shift = v(FB) - v(VGM)
set nominal_shift = "$&shift"
set vref_v = "$&v(INP)"

* loop gain T = -v(FB) / v(INN) in unity feedback
ac dec 20 0.1 100meg
let t = -v(FB) / v(INN)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac nominal_gain_db find tdb at=0.1

* a loop that never crosses unity (inputs swapped, output at a rail) gets no margin
let above = mean(tdb gt 0) * length(tdb)
set phase_margin_deg = 0
if above > 0
  if above < length(tdb)
    meas ac ugf_hz when tdb=0 fall=1
    meas ac phase_ugf_deg find tph when tdb=0 fall=1
    let margin = 180 + phase_ugf_deg
    set phase_margin_deg = "$&margin"
  end
end

* gain over the output window 0.70 to 1.20 V, which holds VGM at every corner with margin
set gain_db = none
set first = 1
foreach vout 0.70 0.80 0.90 1.00 1.10 1.20
  let shift = $vref_v - $vout
  alter vsh dc = $&shift
  op
  set out_text = "$&v(VGM)"
  ac lin 1 0.1 0.1
  let g = real(db(-v(FB) / v(INN)))
  echo "window: out $out_text V, gain $&g dB"
  if $first = 1
    set gain_db = "$&g"
    set first = 0
  else
    if g < $gain_db
      set gain_db = "$&g"
    end
  end
end
alter vsh dc = $nominal_shift

* offset at 3.0 and 3.6 V
alter vdd dc = 3.0
op
let offset = 1000 * (v(INN) - v(INP))
set offset_30_mv = "$&offset"
alter vdd dc = 3.6
op
let offset = 1000 * (v(INN) - v(INP))
set offset_36_mv = "$&offset"
let shift = abs(offset - $offset_30_mv)
set supply_shift_mv = "$&shift"

echo "vgm_v = $vgm_v"
echo "offset_mv = $offset_mv"
echo "tail_v = $tail_v"
echo "mirror_v = $mirror_v"
echo "iref_ua = $iref_ua"
echo "phase_margin_deg = $phase_margin_deg"
echo "gain_db = $gain_db"
echo "offset_30_mv = $offset_30_mv"
echo "offset_36_mv = $offset_36_mv"
echo "supply_shift_mv = $supply_shift_mv"
.endc
.end
