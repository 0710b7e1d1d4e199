| XCCP | CMFB capacitor | cap_cmim | 5.775u | 5.775u | 2 | - | - |
| XCSP | CMFB capacitor | cap_cmim | 5.775u | 5.775u | 2 | - | - |

One half unit of cap_cmim is 5.775u x 5.775u, 50.00 fF at cap_typ, 55.00 fF at cap_wcs, 45.00 fF at cap_bcs by the kit's area and perimeter coefficients.

| Figure | tt | ss | ff |
|---|---|---|---|
| gm of one input device, uS | 700 | 600 | 800 |
| M4 and the DAC units: VSD - VDS,sat of M4, V | 0.200 | 0.238 | 0.164 |
| M10: VDS - VDS,sat, V | 0.200 | 0.236 | 0.174 |
| XMR10 (replica M10): VDS - VDS,sat, V | 0.200 | 0.231 | 0.178 |
| M3: VDS - VDS,sat at vcm, V | 0.600 | 0.452 | 0.793 |
| XMR3 (replica tail): VDS - VDS,sat at vcm, V | 0.600 | 0.452 | 0.793 |
