# First DRC and LVS runs of the OTA layout

Superseded. This note is about the first core's layout script (layout/core.tcl), which the strip's cell scripts replaced. The OTA of the strip has its own first checks in ota-strip-first-checks.md.

The first cut of the OTA layout (now the ota part of layout/core.tcl) failed both checks of `signoff run signoff/ota.toml --only drc,lvs`. Each failure is listed with its cause and fix. The same command passes on the layout as it stands.

## Dummies of the input pair

LVS found 6 NMOS in the layout against 5 in the schematic. The two dummies at the ends of the pair had their drain and source on d1 and their gate on vss, so they were off but still counted as devices. LVS drops a dummy only when all three terminals are on one net. Each dummy now has its gate joined to its outer strip on metal1, so the whole dummy sits on d1. This adds the gate capacitance of two 10u/0.5u dummies to d1, which is the source of the M3 cascode and a low-impedance node.

## Thick oxide over the tap rings

The PDK's ring draws 0.3 um of tap diffusion, and Magic grows the thick-oxide layer 0.27 um around it, so a side of the ring that meets no other device got 0.84 um of ThickGateOx against the 0.86 um minimum (TGO.f). The script widens both ring diffusions to 0.4 um.

## Spacings

Three spacings were short and have been widened:

| rule | where | fix |
| --- | --- | --- |
| M1.e, 0.22 um beside a wide line | vss shield to the vbt and inn gate lines, vcp gate line to the ntap ring | gaps of 0.25 um |
| NW.e1, NWell 0.62 um around its tap | ntap ring after it was widened | NWell drawn 0.85 um beyond the ring's centre line |
| NW.f1, NWell 0.62 um from a substrate tap | NWell to the top of the substrate ring | 1.7 um between the two rings' centre lines |
