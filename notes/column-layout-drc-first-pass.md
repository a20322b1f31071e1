# First DRC run of the drawn column

The first GDS from layout/gc_column.py failed 13 rule groups in `signoff run signoff/column.toml --only drc,lvs`.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| ct.4 (KLayout) | read and write bitline contacts of every cell, 64 markers | the mcon column was spaced over the diffusion height, wider than the li strip over the licons | mcons are placed over the licon span that the li strip covers |
| LU.2 (Magic) | every cell, 64 markers | the only substrate taps were under the periphery rails, more than 15 um from the upper cells | a p-tap in each cell, tied through a via stack to the VSS capacitor plate |
| licon.7 (Magic) | ends of both rail taps | the first rail licon sat 0.115 um from the end of the tap, where 0.12 um is needed in one direction | rail licons start 0.4 um in from the end |
| li.3 | dummy fingers of the input pairs | the li link from a dummy's gate pad to its diffusion left a 0.045 um notch beside the pad | the link covers the full pad height |
| m1.2, m1.6 | PMOS devices of 0.5 um width | a single mcon gave a met1 strip of 0.075 um², and the rail strap stopped short of it | met1 over mcons extends 0.075 um past them, and the rail strap reaches the middle of the diffusion |
| m3.3cd, met3.3c/d | the VSS track where it joins the plate strip | the joined plate is wider than 3 um, so its neighbours need 0.4 um, not 0.3 um | the VSS track sits 0.1 um further from the next track |

The run after these fixes had no KLayout or Magic error.
