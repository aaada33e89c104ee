* open-loop gain body at the balanced point and both swing ends. a deck that sets headroom before
* this file also prints the least vds - vdsat of the core, which needs its schematic
.include benches/amplify.inc

* ota inputs on the summing nodes while clocked, then from vcmi, with the slow servo and the ac
* drive split across them
vacin acin 0 dc 0 ac 0.5
edms dms 0 dm1 0 0.5
eip drvp vcmi acin dms 1
ein drvn vcmi dms acin 1
rdrvp drvp oinp {clk ? 1e15 : 1m}
rdrvn drvn oinn {clk ? 1e15 : 1m}
rlkp oinp sumn {clk ? 1m : 1e15}
rlkn oinn sump {clk ? 1m : 1e15}

.control
source benches/reference.ngs
set op_ok = 0
set worst_gain = 1000
set worst_headroom = 10
foreach vdm 0 0.3 -0.3
  alterparam vdm = $vdm
  reset
  op
  echo "op at vdm $vdm: vout $&v(voutp) $&v(voutn), x $&v(xp) $&v(xn), y $&v(yp) $&v(yn), ctl $&v(ctl)"
  if $vdm = 0
    source benches/op_check.ngs
  end
  if $?headroom
    source benches/headroom.ngs
    let headroom_mv = headroom * 1000
    echo "least vds - vdsat at vdm $vdm: $&headroom_mv mV"
    let least = $worst_headroom
    if headroom < least
      set worst_headroom = "$&headroom"
    end
  end
  ac dec 10 100 1k
  let a0 = db(abs(v(voutp)[0] - v(voutn)[0]) / abs(v(acin)[0]) / 2)
  echo "dc gain at vdm $vdm: $&a0 dB"
  let least = $worst_gain
  if a0 < least
    set worst_gain = "$&a0"
  end
end
if $?headroom
  let headroom_mv = $worst_headroom * 1000
  echo "headroom_mv = $&headroom_mv"
end
if $op_ok
  echo "dc_gain_db = $worst_gain"
end
.endc
