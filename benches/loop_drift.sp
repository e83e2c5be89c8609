* loop_drift: full scale through the reference loop at -40, 27 and 125 C, read on the replica's current with V_REF ideal

.include $ROOT/benches/reference.inc

vdd VDD 0 {vdd}
vdump DUMP 0 {vdd}

.control
set num_threads=1
* the corner's temperature is replaced by each of the three in turn
set low = 0
set high = 0
set first = 1
foreach t -40 27 125
  option temp = $t
  op
  let unit_ua = 1e6 * i(vrep) / 4
  let iref_ua = 1e6 * i(vrlo)
  echo "at $t C: master unit $&unit_ua uA, I_REF $&iref_ua uA"
  if $first = 1
    set low = "$&unit_ua"
    set high = "$&unit_ua"
    set first = 0
  else
    if unit_ua < $low
      set low = "$&unit_ua"
    end
    if unit_ua > $high
      set high = "$&unit_ua"
    end
  end
  if $t = 27
    set mid = "$&unit_ua"
  end
end
let spread = 100 * ($high - $low) / $mid
echo "fs_drift_pct = $&spread"
.endc
.end
