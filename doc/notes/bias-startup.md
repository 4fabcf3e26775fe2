# Start-up of the sink bias

Superseded. This note is about the first core, whose column had a bias tree and vbs filter of its own. The array's shared bias block replaced it, and its wake from power-up and from standby is in bias-array-wake.md and bias-standby.md. The figures below were not rerun.

The bottom gate of the sink, vbs, is a filtered copy of the reference diode voltage vbt. Nothing draws DC current from vbs, so it settles to vbt exactly, and the filter decides how soon after power-up the sink carries its 3.0 uA. The column testbenches start from the DC operating point, so start-up is judged on its own in the col_sink_startup block bench, which ramps the supply and the reference current over 1 us and asks for the sink to be settled 20 us later.

## Failure

In the earlier cut the filter was three 0.3u/50u NMOS resistors (about 2.3 Mohm) on 2 pF, and each PMOS stack of the master and its copies had long gates (1u/16u under 0.5u/20u). With the supply and the reference current ramped over 1 us, the sink current was still 12% low at 20 us at tt and 43% low at ss_hot.

## Cause

Two delays add up. The filter time constant was near 5 us, and the reference current itself charges CF, so vbt sags while the filter fills. Before that, vcp starts at vdd and only MSP (0.15 uA) pulls it down across about 0.5 pF of PMOS gate. This holds vcs and vcn low for 5 to 7 us, and without vcs the sink draws nothing.

## Fix

The filter is now one 0.5u/20u resistor with its gate on vdd (about 0.2 Mohm at tt) on 3.5 pF. The PMOS stacks are 0.3 um wide (0.3u/11.5u under 0.3u/12u), which keeps the W/L of MPA and cuts the gate area of each stack from 26 to 7 um^2. The col_sink startup testbench now shows the sink within 1% of its settled current after 8 us at tt and 11 us at ss_hot.

The filter corner is 134 kHz at ss_hot and 230 kHz at tt. A longer resistor does little for noise: with 0.5u/40u the column noise fell from 28 to 26 uV at ss_hot in the earlier estimate, while the error at 20 us grew to 0.5%. We kept the short one.

The figures come from `signoff sim` of the col_sink_startup and col_sink_dc block benches on the schematic.

## Correction of the column noise

The column-noise estimate of the col_sink_dc bench first took the pixel follower's output resistance as 15 kohm. The pixel bench model's is 31 kohm at tt (rf of the noise bench, `signoff sim signoff/column.toml noise --corner tt`), so that estimate was about half the real one, and the 0.5u/40u comparison above is low by the same factor. The bench now uses 31 kohm, and the table gives the corrected figures (col_sink_dc, `signoff sim` at the four corners, schematic). The noise bench itself was never affected, because it takes the follower's resistance from its own AC run.

| corner | error at 20 us | within 1% after | column noise |
| --- | --- | --- | --- |
| tt | 0.0001% | 7.9 us | 61.6 uV |
| ss_hot | 0.004% | 11.2 us | 57.8 uV |
| ss_cold | 0.0005% | 9.9 us | 57.8 uV |
| ff_cold | 0.00004% | 6.0 us | 64.4 uV |
