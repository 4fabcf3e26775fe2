# Standby of the bias block and its wake

The bias block has an en input: vdd for active, vss for standby. In standby the block draws nothing from vdd or from its reference input, every tail and sink of the array is off, and the vbs filter keeps its charge behind a hold switch. When en rises, a bypass of the filter's resistor restores whatever the held node lost, so the first read can start 20 us later. The array is then read as after a long active period.

## Standby state

| node | standby level | by |
| --- | --- | --- |
| ibias pin | cut off from the tree, rises to the reference source's compliance | MCUT (gate active) |
| ref (reference and mirror gates) | vss | MREFOFF |
| vpm (PMOS master and copy gates) | vdd | MPMOFF |
| vpc (PMOS cascode gates) | near vdd, held by the diode MPV at no current | MPV |
| vbt, vcn, vcs | vss, every tail and sink off | MBTOFF, MCNOFF, MCSOFF |
| vcp | vdd | MCPOFF |
| vbd (vbs diode) | vss | MBDOFF |
| vbs, with the filter and the line | held at its active level less the leakage | MHOLD1, MHOLD2 open |
| mid (between the hold switches) | vdd | MGUARD |
| kick (bypass gate) | vss | RKICK |

standby is en inverted and active is en buffered, both from two hv inverters in the block. vpc is not pulled to vdd: with vpm at vdd every PMOS copy is off anyway, and a cascode gate pulled to vdd would let MNM pull vpm to vss at the wake and drive the copies hard. The replica's inner nodes (tr, dr, cnm) and the copies' drains float between the rails with no current.

The hold is two series switches gated by en itself, so they open before the inverters stop the tree. In standby MGUARD lifts their middle node to vdd, so the filter-side switch has its gate 0.66 V or more below its source. The held node then leaks under 0.5 pA at every corner and at ff, 3.6 V and 70 C, against 4.2 pA there for a single 8/0.6 um switch, and moves by at most 15 mV in 2 s.

## Hold or bypass

A hold switch alone cannot give a clean first read after a long standby. The held node is CF (about 50 pF) with the line and 159 sinks' gates, 59 to 68 pF in all, and vbs reaches out at about 6.6 times its own change, so a first read that drifts under 0.1 mV needs vbs settled to about 15 uV at the read. Through RF the filter settles with 15 to 20 us, so any droop over about 50 uV is still seen in the read at 20 us. The hold alone would have to leak under 2 fA at ff and 70 C, and when the hold closes at the wake the held node also dumps 9 to 25 mV into the diode node before the mirror is back.

So both are built. The hold keeps the droop small, so the restore is short, and the bypass MBYP shorts RF while the diode branch restores the held node with its own 1 to 2 us time constant. A bypass alone was tried too: with the filter fully discharged the 5 uA of the vbs branch needs about 9 us to recharge it, and the first read at tt then drifted by 5.6 mV.

MBYP's gate is kick, a node that CKICK (two MIMs of 60 by 60 um, about 11 pF) lifts to about 2.8 V when en rises and RKICK (six bars of RF's rhigh, about 1.9 Mohm) discharges with about 23 us. The bypass conducts strongly for the first 10 us or so and fades as kick falls, which injects no measurable charge into the filter. kick is still about 1.2 V at the stated wake time, so MBYP conducts weakly in subthreshold through the first read, and its gate falls below vbs about 30 us after en. The bypass's effect on the first read's drift and gain is in the table below, and its effect on that read's noise was not simulated. In active, kick is at vss, MBYP's gate is 0.7 V under its source and drain, and the filter is as before (bias_dc gives a corner of 13.4 kHz against 13.8 kHz before, with the hold switches in series with RF).

## Figures

From `signoff sim signoff/column.toml standby --samples 0 -j 2` on the strip extracted flat with its wiring and the bias block extracted from its layout. The standby lasts 4 us in the run, and the charge that the held node would lose over the longest stated standby is drawn from it by the bench. standby_ua counts the block and its reference input at their operating point and 160 columns with their rows deselected at the end of the simulated standby (doc/notes/standby-bench-operating-point.md).

| corner | standby_ua | block | columns | ibias | held leakage | droop in 2 s | wake_us | first-read drift less steady | gain error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.0015 uA | 0.007 nA | 1.46 nA | 0.05 pA | 55 fA | 1.7 mV | 5.1 us | 0.010 mV | 0.00002 % |
| ss_hot | 0.0022 uA | 0.029 nA | 2.17 nA | 0.28 pA | -491 fA | -14.3 mV | 5.3 us | 0.011 mV | 0.00001 % |
| ss_cold | 0.0013 uA | 0.0004 nA | 1.32 nA | 0.006 pA | -436 fA | -12.7 mV | 5.0 us | -0.012 mV | 0.00001 % |
| ff_cold | 0.0020 uA | 0.108 nA | 1.91 nA | 0.03 pA | -216 fA | -7.3 mV | 3.9 us | 0.059 mV | 0.000002 % |
| ff, 3.6 V, 70 C | 0.0073 uA | 0.455 nA | 6.89 nA | 3.8 pA | -376 fA | -12.7 mV | 3.8 us | 0.104 mV | 0.00002 % |

A negative leakage flows into the held node, so the node rises over the standby; at every corner but tt the reverse-biased MHOLD2 from mid at vdd outweighs the junctions that pull the node down. The last row is `signoff sim signoff/column.toml standby --corner ff_cold --at temp=70 --samples 0`, a crossing outside the specification's corners.

The slowest signal of the wake is the sink current, which follows vbs. With every row select left on through standby, the columns' switches leak about 20 nA each (standby_row_selected_ua, about 3.2 uA at tt), so the 1 uA figure needs the timing controller to deselect the rows in standby.

## Longest standby

The longest stated standby is 2 s, one frame period at 0.5 frames a second, so the datasheet's range of frame rates needs no refresh of the filter. The leakage that bounds it is the held node's at ff, 3.6 V and 70 C, 376 fA into the node, which lifts vbs by 12.7 mV in 2 s. The bypass restores that within the wake, and the droop no longer sets the first read's drift: at that crossing the read drifts by 0.104 mV more than in steady state after 2 s and by 0.106 mV after 1 s (the same run with `--at t_long=1`), just over the 0.1 mV of the corners' row, because the wake there leaves about 0.1 mV on vbs whatever the standby. A standby longer than 2 s was not simulated. A camera slower than 0.5 frames a second should raise en for one wake time (20 us) at least every 2 s, which restores the filter.

## Reference and vclamp in standby

The block draws nothing from the reference input in standby whether the chip's source is on or off, so the reference may be switched off. vclamp drives only gates in standby, and it may be off too. The wake counts from the later of en rising and both being valid again, because the vcn replica follows vclamp and every branch follows the reference. Only the case with both on through standby was simulated.

## Failures

The first layout ran the kick bus beside vbr. Through their 47 fF of coupling the falling kick pulled the held node, and at tt the first read drifted by 0.077 mV more than in steady state, against 0.010 mV with the schematic's block. The kick bus now sits beside active, which a gate drives, and the drift is 0.010 mV.

A single hold switch of 8/0.6 um leaked 4.2 pA at ff, 3.6 V and 70 C, 141 mV in 2 s, and the first read there drifted by 0.16 mV more than in steady state. The guarded pair above leaks eleven times less there (376 fA, into the node).

With RKICK of four bars (kick decaying with about 14 us) the bypass faded while vbs was still 0.1 mV short, and the first read at tt drifted by 0.13 mV; six bars and wider switches gave 0.05 mV and less on the schematic.

## Active mode

`signoff sim signoff/column.toml column --corner tt --samples 0 -j 1` before and after: power_uw 31.558 and 31.558 uW, hcg_gain 5.9825 and 5.9825, lcg_gain 0.59825 and 0.59825, hcg_droop_mv 0.0114 and 0.0115. bias_dc at tt: itree 107.95 uA both, sink 3.9616 and 3.9620 uA, vbs 0.74091 and 0.74092 V, vbs corner 13.77 and 13.43 kHz. The block is 718.32 by 191.54 um, 62.6 um wider than before, and every pin and rail label is where it was; en is the new pin 0.8 um under vss and 1.6 um under ibias at the left edge. en carries the 11 pF of CKICK, which the chip's logic must drive.
