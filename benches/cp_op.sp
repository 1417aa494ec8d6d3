.include header.spice
.include cells/cp.sp

* INTERNAL NODES, PUMP IDLE AT OUT 0.6 V
Vdd vdd 0 {vdd}
Iib vdd ib 20u
Vmid vmid 0 0.6
Vout out 0 0.6
Xcp vdd 0 0 vdd 0 vdd ib 0 vmid out cp

.control
op
foreach node ib nbf pgr pgf pbias dump sp sn vr rsp rsn
  if $node = ib
    let x = v(ib)
  else
    let x = v(xcp.$node)
  end
  echo "v_$node = $&x"
end
.endc
.end
