headroom: saturation margin of the OTA devices across the output range, and of the column sink

.include $ROOT/benches/lane.spice

* out above vclamp (V): the clamp level, full HCG scale, and the top of the output range
.param shift_0=0 shift_1=0.84 shift_2=0.90

* column levels (V): top of the column range, its bottom, and the sink's compliance point
.param col_0={vdd-1.3} col_1=0.35 col_2=0.25

vdd vdd 0 {vdd}
vclamp clamp_drive 0 1.3
xref clamp_drive vclamp 0 ref_line
iref vdd ibias 1u
xbias ibias vdd vclamp vbt vcn vcp vbs vcs vdd 0 bias

* Vds - Vdsat without @ probes on the device under test, because an extracted netlist renumbers
* its devices. Vds comes from the inner nets (d1 d2 x p1 p2 tail must keep their names), and
* Vdsat from a replica of the same size whose terminals copy the device's node voltages.
.subckt nmos_replica drain gate source bulk w=1u l=1u ng=1
ed d 0 drain 0 1
eg g 0 gate 0 1
es s 0 source 0 1
eb b 0 bulk 0 1
xm d g s b sg13_hv_nmos w={w} l={l} ng={ng} m=1
.ends

.subckt pmos_replica drain gate source bulk w=1u l=1u ng=1
ed d 0 drain 0 1
eg g 0 gate 0 1
es s 0 source 0 1
eb b 0 bulk 0 1
xm d g s b sg13_hv_pmos w={w} l={l} ng={ng} m=1
.ends

* one OTA for each output level, held there in DC by vshift
vsup_0 vdd vdd_0 0
xota_0 vclamp inn_0 out_0 vbt vcn vcp vdd_0 0 ota
vshift_0 out_0 inn_0 {shift_0}
xm1_0 xota_0.d1 vclamp xota_0.tail 0 nmos_replica w=80u l=0.5u ng=16
xm2_0 xota_0.d2 inn_0 xota_0.tail 0 nmos_replica w=80u l=0.5u ng=16
xm3_0 xota_0.x vcn xota_0.d1 0 nmos_replica w=15u l=1.5u ng=3
xm4_0 out_0 vcn xota_0.d2 0 nmos_replica w=15u l=1.5u ng=3
xm5_0 xota_0.x vcp xota_0.p1 vdd pmos_replica w=8u l=1u ng=1
xm6_0 out_0 vcp xota_0.p2 vdd pmos_replica w=8u l=1u ng=1
xm7_0 xota_0.p1 xota_0.x vdd vdd pmos_replica w=2u l=2u ng=1
xm8_0 xota_0.p2 xota_0.x vdd vdd pmos_replica w=2u l=2u ng=1
xm9_0 xota_0.tail vbt 0 0 nmos_replica w=10u l=2u ng=5

vsup_1 vdd vdd_1 0
xota_1 vclamp inn_1 out_1 vbt vcn vcp vdd_1 0 ota
vshift_1 out_1 inn_1 {shift_1}
xm1_1 xota_1.d1 vclamp xota_1.tail 0 nmos_replica w=80u l=0.5u ng=16
xm2_1 xota_1.d2 inn_1 xota_1.tail 0 nmos_replica w=80u l=0.5u ng=16
xm3_1 xota_1.x vcn xota_1.d1 0 nmos_replica w=15u l=1.5u ng=3
xm4_1 out_1 vcn xota_1.d2 0 nmos_replica w=15u l=1.5u ng=3
xm5_1 xota_1.x vcp xota_1.p1 vdd pmos_replica w=8u l=1u ng=1
xm6_1 out_1 vcp xota_1.p2 vdd pmos_replica w=8u l=1u ng=1
xm7_1 xota_1.p1 xota_1.x vdd vdd pmos_replica w=2u l=2u ng=1
xm8_1 xota_1.p2 xota_1.x vdd vdd pmos_replica w=2u l=2u ng=1
xm9_1 xota_1.tail vbt 0 0 nmos_replica w=10u l=2u ng=5

vsup_2 vdd vdd_2 0
xota_2 vclamp inn_2 out_2 vbt vcn vcp vdd_2 0 ota
vshift_2 out_2 inn_2 {shift_2}
xm1_2 xota_2.d1 vclamp xota_2.tail 0 nmos_replica w=80u l=0.5u ng=16
xm2_2 xota_2.d2 inn_2 xota_2.tail 0 nmos_replica w=80u l=0.5u ng=16
xm3_2 xota_2.x vcn xota_2.d1 0 nmos_replica w=15u l=1.5u ng=3
xm4_2 out_2 vcn xota_2.d2 0 nmos_replica w=15u l=1.5u ng=3
xm5_2 xota_2.x vcp xota_2.p1 vdd pmos_replica w=8u l=1u ng=1
xm6_2 out_2 vcp xota_2.p2 vdd pmos_replica w=8u l=1u ng=1
xm7_2 xota_2.p1 xota_2.x vdd vdd pmos_replica w=2u l=2u ng=1
xm8_2 xota_2.p2 xota_2.x vdd vdd pmos_replica w=2u l=2u ng=1
xm9_2 xota_2.tail vbt 0 0 nmos_replica w=10u l=2u ng=5

* one sink for each column level, with a replica of its bottom device M1
vcol_0 col_0 0 {col_0}
xsink_0 col_0 vbs vcs 0 col_sink
xs1_0 xsink_0.tail vbs 0 0 nmos_replica w=6.64u l=2u ng=3

vcol_1 col_1 0 {col_1}
xsink_1 col_1 vbs vcs 0 col_sink
xs1_1 xsink_1.tail vbs 0 0 nmos_replica w=6.64u l=2u ng=3

vcol_2 col_2 0 {col_2}
xsink_2 col_2 vbs vcs 0 col_sink
xs1_2 xsink_2.tail vbs 0 0 nmos_replica w=6.64u l=2u ng=3

.control
set num_threads=1
op

* node voltages, replica Vdsat and current, OTA supply current
let level = v(vdd)
echo "vdd = $&level" > headroom.meta
echo "levels = 3" >> headroom.meta
foreach lane 0 1 2
  let level = v(out_{$lane})
  echo "out_{$lane} = $&level" >> headroom.meta
  foreach net d1 d2 x p1 p2 tail
    let level = v(xota_{$lane}.{$net})
    echo "{$net}_{$lane} = $&level" >> headroom.meta
  end
  let supply = i(vsup_{$lane})
  echo "supply_{$lane} = $&supply" >> headroom.meta
  foreach device m1 m2 m3 m4 m9
    let vdsat = @n.x{$device}_{$lane}.xm.nsg13_hv_nmos[vdss]
    let current = @n.x{$device}_{$lane}.xm.nsg13_hv_nmos[ids]
    echo "vdsat_{$device}_{$lane} = $&vdsat" >> headroom.meta
    echo "ids_{$device}_{$lane} = $&current" >> headroom.meta
  end
  foreach device m5 m6 m7 m8
    let vdsat = @n.x{$device}_{$lane}.xm.nsg13_hv_pmos[vdss]
    let current = @n.x{$device}_{$lane}.xm.nsg13_hv_pmos[ids]
    echo "vdsat_{$device}_{$lane} = $&vdsat" >> headroom.meta
    echo "ids_{$device}_{$lane} = $&current" >> headroom.meta
  end
end

echo "sink_levels = 3" >> headroom.meta
foreach lane 0 1 2
  let level = v(col_{$lane})
  echo "col_{$lane} = $&level" >> headroom.meta
  let level = v(xsink_{$lane}.tail)
  echo "sink_tail_{$lane} = $&level" >> headroom.meta
  let sink = -i(vcol_{$lane})
  echo "sink_{$lane} = $&sink" >> headroom.meta
  let vdsat = @n.xs1_{$lane}.xm.nsg13_hv_nmos[vdss]
  let current = @n.xs1_{$lane}.xm.nsg13_hv_nmos[ids]
  echo "vdsat_s1_{$lane} = $&vdsat" >> headroom.meta
  echo "ids_s1_{$lane} = $&current" >> headroom.meta
end
.endc
.end
