# First DRC of the strip-pitch network

The first sc_net drawn one pitch wide failed the kit's DRC in seven rules (`signoff run signoff/sc_net.toml --only drc`).

| rule | where | cause | fix |
|---|---|---|---|
| M1.d, M2.d, M3.d, M4.d (minimum area) | gate taps, stacked vias, bus taps in the metal4 plane | a single via cell leaves a pad of 0.2 by 0.29 um on the metals between its cuts | the via stacks paint a 0.4 um square on every metal between, the gate taps get a short metal1 tab away from the diffusion, and the short NMOS contacts get 0.8 um of metal2 |
| MIM.e (TopMetal1 space to MIM 0.6 um) | end rows at both ends of the stack | the TopVia1 pads that tie each end dummy to vss sat 0.48 um from its MIM | the vias moved 1.0 um out from the metal5 edge |
| M2.b | ota bar under MNR and MNO | the bar stopped at the diffusion edge, 0.03 um short of the generator's contact strip | the bar reaches 0.2 um into the diffusion |
| M4.a | vss stack beside the metal4 shield between inn and ota | the stack's pad overlapped the shield by 0.045 um | a metal4 patch joins the two |

A TopMetal1 pad that stays outside the MIM's width is not flagged at the same distance, so the tabs of inn and out were left where they are.
