standby: the array's current in standby, the held vbs node's leakage, and the first reads after a wake against steady state

.include $ROOT/spice/gr_column.spice
.include $ROOT/spice/gr_column_held.spice
.include $ROOT/benches/lane.spice

* The wake run starts active, en falls at t_off and rises again at t_en, and the first HCG read
* starts t_wake later. The steady run holds en high and reads at the same instants.
.param t_off=0.5u
.param t_droop={t_off+2u} t_droop_end={t_off+3u}
.param t_en={t_off+4u}
.param t_wake=20u
.param t0={t_en+t_wake}
.param t_rst={t0+2u} t_hs={t0+4u} t_he={t0+14u} t_stop={t0+14.5u}

* longest stated standby (s)
.param t_long=2

* 1 holds en high, for the steady run
.param awake=1

* charge drawn from each lane's held node during standby (C), the leakage over t_long
.param q_droop=0

* level of the specimen's held node (V)
.param v_held=0.7

* floating-diffusion drop of the signal lane (V)
.param dh=0.14

.csparam supply={vdd}
.csparam t_off={t_off}
.csparam t_droop={t_droop}
.csparam t_droop_end={t_droop_end}
.csparam t_en={t_en}
.csparam t_wake={t_wake}
.csparam t_rst={t_rst}
.csparam t_hs={t_hs}
.csparam t_he={t_he}
.csparam t_stop={t_stop}
.csparam t_long={t_long}
.csparam iref_set={iref}
.csparam columns={columns_other+1}

vdd vdd 0 {vdd}
vpix vpix 0 {vdd}
vclamp clamp_drive 0 1.3

* The controller holds ph_rst and ph_out high and ph_ls low through standby. Lane a keeps its
* row selected all along, lane b deselects it through standby.
ven en_drive 0 pwl(0 {vdd} {t_off} {vdd} {t_off+10n} {vdd*awake} {t_en} {vdd*awake} {t_en+10n} {vdd})
vrst rst_drive 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+10n} 0)
vout out_drive 0 {vdd}
vls ls_drive 0 0
vrs_a rs_a 0 {vdd}
vrs_b rs_b 0 pwl(0 {vdd} {t_off} {vdd} {t_off+10n} {vdd*awake} {t_en} {vdd*awake} {t_en+10n} {vdd})

* lane a reads dark, lane b a signal
vfd_a fd_a 0 {vdd}
vfd_b fd_b 0 pwl(0 {vdd} {t_rst+50n} {vdd} {t_rst+100n} {vdd-dh})

* en reaches each block through a kit resistor, as from the chip's logic
xen_a en_drive en_a 0 phase_line
xen_b en_drive en_b 0 phase_line
xa fd_a rst_drive out_drive ls_drive rs_a clamp_drive vdd vpix 0 col_a out_a vclamp_a en_a lane
xb fd_b rst_drive out_drive ls_drive rs_b clamp_drive vdd vpix 0 col_b out_b vclamp_b en_b lane

* A microsecond of standby shows no leakage, so the charge that the held node loses over the
* longest standby is drawn from it by a bench source within the simulated standby.
idroop_a xa.vbs_end 0 pwl(0 0 {t_droop} 0 {t_droop+10n} {q_droop/(t_droop_end-t_droop)} {t_droop_end} {q_droop/(t_droop_end-t_droop)} {t_droop_end+10n} 0)
idroop_b xb.vbs_end 0 pwl(0 0 {t_droop} 0 {t_droop+10n} {q_droop/(t_droop_end-t_droop)} {t_droop_end} {q_droop/(t_droop_end-t_droop)} {t_droop_end+10n} 0)

* Specimen for the held node's leakage: a block held in standby with its reference source on,
* its vbs line and one sink, and the held node forced at v_held. A standby lane has no
* operating point that converges (its columns' nodes are set by leakage alone), while this one
* does, and it holds every leakage path of the held node: the other columns load vbs with
* their gates only.
vsense_spec vdd vdd_spec 0
vsense_spec_ref vdd vdd_spec_ref 0
iref_spec ref_gate_spec 0 {iref}
xref_diode_spec ref_gate_spec ref_gate_spec vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
xref_copy_spec ibias_spec ref_gate_spec vdd_spec_ref vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
xclamp_spec clamp_drive vclamp_spec 0 ref_line
xspec ibias_spec 0 vclamp_spec vbt_spec vcn_spec vcp_spec vbs_spec vcs_spec vdd_spec 0 bias
xvbs_line_spec vbs_spec vbs_far_spec 0 array_line r={r_line} c={c_array_vbs}
vcol_spec col_spec 0 2.0
xsink_spec col_spec vbs_far_spec vcs_spec 0 col_sink
vheld held_spec 0 dc {v_held} ac 1
vheld_sense held_spec vbs_spec 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vectors die with their plot, so values carried from one run to the next are variables.
* steady state: en high from the operating point, the reference for every wake figure
tran 5n $&t_stop 0 20n
let value = v(xa.vbs_end)[0]
set active_v = $&value
wrdata standby_steady.dat v(out_a) v(out_b) v(col_a) v(col_b) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col) i(v.xb.vsense_pix) i(v.xb.vsense_col) v(xa.vbs_end)

* Specimen at the active level: its leakage with gmin far below the default, since gmin's
* shunts would carry more than the leakage itself, then its capacitance at 1 kHz. abstol is
* 1e-13: with the strip between the end caps the leakage at all four corners is the same to
* five digits at 1e-13 as at 1e-15, while a bias block whose hold pair stands on the filter's
* far side converges at 1e-13 and, at tt, fails at 1e-14 (doc/notes/standby-bench-operating-point.md).
alterparam v_held = $active_v
reset
option gmin=1e-15 abstol=1e-13
op
let value = i(vheld_sense)
set leak = $&value
let value = i(vsense_spec)
set spec_vdd = $&value
let value = i(vsense_spec_ref)
set spec_ibias = $&value
ac lin 1 1k 1k
let value = imag(i(vheld_sense)) / (2 * pi * 1e3)
set held_f = $&value
let value = $leak * t_long
let full = $held_f * $active_v
if value > full
  let value = full
end
if value < -full
  let value = -full
end
set q_droop = $&value

* wake from standby with the held node drooped by that charge
alterparam awake = 0
alterparam q_droop = $q_droop
reset
option gmin=1e-12 abstol=1e-12
tran 5n $&t_stop 0 20n
wrdata standby_wake.dat v(out_a) v(out_b) v(col_a) v(col_b) v(xa.vbt) v(xa.vcn) v(xa.vcp) v(xa.vbs) v(xa.vcs) i(v.xa.vsense_pix) i(v.xa.vsense_col) i(v.xb.vsense_pix) i(v.xb.vsense_col) v(xa.vbs_end)
wrdata standby_current.dat i(v.xa.vsense_bias) i(v.xa.vsense_ref) i(v.xb.vsense_bias) i(v.xb.vsense_ref) i(v.xa.vsense_col) i(v.xa.vsense_pix) i(v.xb.vsense_col) i(v.xb.vsense_pix) v(en_a)
wrdata standby_nodes.dat v(col_a) v(out_a) v(xa.xcol.inn) v(xa.xcol.ota) v(xa.xcol.xnet_cser_b) v(xa.xcol.xsink_tail) v(col_b) v(out_b) v(xb.xcol.inn) v(xb.xcol.ota) v(xb.xcol.xnet_cser_b) v(xb.xcol.xsink_tail)

echo "vdd = $&supply" > standby.meta
echo "t_off = $&t_off" >> standby.meta
echo "t_droop = $&t_droop" >> standby.meta
echo "t_droop_end = $&t_droop_end" >> standby.meta
echo "t_en = $&t_en" >> standby.meta
echo "t_wake = $&t_wake" >> standby.meta
echo "t_rst = $&t_rst" >> standby.meta
echo "t_hs = $&t_hs" >> standby.meta
echo "t_he = $&t_he" >> standby.meta
echo "t_long = $&t_long" >> standby.meta
echo "iref = $&iref_set" >> standby.meta
echo "columns = $&columns" >> standby.meta
echo "active_v = $active_v" >> standby.meta
echo "leak_a = $leak" >> standby.meta
echo "held_f = $held_f" >> standby.meta
echo "q_droop = $q_droop" >> standby.meta
echo "specimen_vdd_a = $spec_vdd" >> standby.meta
echo "specimen_ibias_a = $spec_ibias" >> standby.meta
.endc
.end
