.subckt coil vdd vss p n ct
* Pi model of the centre-tapped spiral. Not a kit device, so plain R, L and C stand here.
* Series R per half is trimmed by 0.945 so that Q at 6.4 GHz, substrate loss included, equals coilq.
.param lhalf=0.765n
.param rhalf={0.945*2*3.14159265*6.4e9*lhalf/coilq}

* WINDING
lp p pm {lhalf}
rp pm ct {rhalf}
ln n nm {lhalf}
rn nm ct {rhalf}

* OXIDE AND SUBSTRATE
cop p sp 25f
rsp sp vss 50
con n sn 25f
rsn sn vss 50
coc ct sc 20f
rsc sc vss 50
.ends coil
