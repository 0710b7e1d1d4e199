# cmfb_caps

Written by pattern-tiler capa --dev cap_cmim --unit 400f --ratio 1:1:1:1 -o build/fdota/cmfb_caps.

Capacitances are the kit's area and perimeter coefficients times the drawn MIM, at each cap section.

| Capacitor | Top plate | Bottom plate | Units | Drawn | Side | Each, fF | cap_typ, fF | cap_wcs, fF | cap_bcs, fF |
|---|---|---|---|---|---|---|---|---|---|
| c0 | c0_top | c0_bot | 1 | 2 | 11.494u | 200.00 | 400.00 | 439.65 | 360.38 |
| c1 | c1_top | c1_bot | 1 | 2 | 11.494u | 200.00 | 400.00 | 439.65 | 360.38 |
| c2 | c2_top | c2_bot | 1 | 2 | 11.494u | 200.00 | 400.00 | 439.65 | 360.38 |
| c3 | c3_top | c3_bot | 1 | 2 | 11.494u | 200.00 | 400.00 | 439.65 | 360.38 |

16 dummy units with both plates on vss.
