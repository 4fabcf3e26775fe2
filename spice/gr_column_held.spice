* one strip between the array's end caps, which hold metal only

* The blocks are instanced as in gr_column rather than through it, so that the flat
* extraction keeps the strip's inner net names (xnet_cser_b) for the benches that probe them.
.subckt gr_column_held col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss
xsink col vbs vcs vss col_sink
xota vclamp inn ota vbt vcn vcp vdd vss ota
xnet col inn ota out ph_rst ph_out ph_ls vdd vss sc_net
.ends
