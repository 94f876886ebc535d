# Primitives

COIRE builds its analog blocks from three SKY130 cells: a unit resistor, a tap switch and a guard ring. Each cell is drawn by a Magic Tcl generator in layout/. The resistor and the switch place the kit's own device and add straps and wiring around it, and the guard ring is drawn from plain layers. Every port is labelled on metal in the cell.

A generator takes a dict of parameters and merges it over its defaults. It stops with an error that names the parameter when a key is unknown, a value is out of range or off the 0.005 um grid, or the kit (`kit`, default sky130A) is not installed. The cell name carries the sizes, with `p` in place of the decimal point (unit_resistor_f4_l0p51).

`make layouts` builds the signed-off variants listed in design/primitives.tcl and writes one GDS for each under build/gds. The pictures below are made by `make images` (doc/render.py) from those layouts, built at commit c4d3b67.

## Unit resistor

`coire::unit_resistor` places res_high_po_5p73 fingers (w 5.73 um) in parallel and straps their heads in met1. The unit is the resistance between the two straps.

| Port | Layer | Location |
|---|---|---|
| A | met1 | strap over the top heads |
| B | met1 | strap over the bottom heads |
| SUB | met1 | bottom side of the device's p+ ring |

| Parameter | Range | Default |
|---|---|---|
| fingers | 1 to 16 | 4 |
| length | 0.51 um to 20 um | 0.51 um |

The kit generator accepts a length of 0.5 um, but Magic's full rules flag it, because the body between the 0.08 um terminal overlaps is then under 0.35 um (P+ poly.1a). The unit therefore starts at 0.51 um.

The signed-off variant is unit_resistor_f4_l0p51. In the primitives sign-off run (`signoff run signoff/primitives.toml` at commit c4d3b67) it has an area of 161.16 um², and the unit measures 21.77 Ohm at ff_cold, 25.41 Ohm at tt and 29.43 Ohm at ss_hot.

The tt figure agrees with a hand calculation from the kit's res_high_po model within 0.1 %. Each finger is a head of 345.8 Ohm/(w + 0.156 um) = 58.8 Ohm in series with a body of 325 Ohm x (l + 0.247 um)/w = 42.9 Ohm, so 101.7 Ohm, and four fingers in parallel give 25.4 Ohm. The heads carry more than half of the unit.

![unit_resistor_f4_l0p51](images/unit_resistor_f4_l0p51.png)

## Tap switch

`coire::tap_switch` is an nfet_01v8 in two fingers around one shared drain. A met1 loop around the left source joins the two gate contacts, and the two sources meet in met2 across the middle of the device.

| Port | Layer | Location |
|---|---|---|
| D | met1 | shared drain |
| G | met1 | loop joining the two gate contacts |
| S | met2 | strap across both sources |
| B | met1 | right side of the device's p+ ring |

| Parameter | Range | Default |
|---|---|---|
| width | 0.84 um to 40 um | 4 um |
| length | 0.15 um to 0.25 um | 0.15 um |

The width is the total of both fingers, so each finger is width/2. Below 0.26 um of length the kit generator contacts the left gate at the bottom and the right gate at the top. The gate loop depends on that placement, which is why the length stops at 0.25 um.

The signed-off variant is tap_switch_w4_l0p15, with an area of 10.055 um² in the primitives sign-off run (`signoff run signoff/primitives.toml` at commit c4d3b67).

![tap_switch_w4_l0p15](images/tap_switch_w4_l0p15.png)

## Guard ring

`coire::guard_ring` draws a closed p+ tap ring, contacted up to met1, around an inner area. With deep n-well the inner area is an isolated p-well. It is closed by an n-well ring 1.43 um wide, which carries an n+ tap and overlaps the deep n-well edge by 1.03 um inside and 0.4 um outside. The p+ ring then sits on the substrate 0.5 um outside the n-well ring, so it encloses the whole deep n-well. Without deep n-well the p+ ring is placed directly around the inner area.

| Port | Layer | Location |
|---|---|---|
| RING | met1 | bottom side of the p+ ring |
| NWELL | met1 | bottom side of the n ring (deep n-well only) |

The RING label is the one the block-level guard ring rule looks for.

| Parameter | Range | Default |
|---|---|---|
| inner_width | 3 um to 1000 um | 20 um |
| inner_height | 3 um to 1000 um | 20 um |
| width | 0.41 um to 5 um | 0.6 um |
| deep_nwell | 0 or 1 | 1 |

Here `width` is the width of the p+ ring.

The signed-off variant is guard_ring_20x20_w0p6_dnw, with an area of 640.6 um² in the primitives sign-off run (`signoff run signoff/primitives.toml` at commit c4d3b67).

![guard_ring_20x20_w0p6_dnw](images/guard_ring_20x20_w0p6_dnw.png)

## Sign-off

| Cell | DRC | LVS | Extraction |
|---|---|---|---|
| unit_resistor_f4_l0p51 | clean | pass | pass |
| tap_switch_w4_l0p15 | clean | pass | pass |
| guard_ring_20x20_w0p6_dnw | clean | open | pass |

The table is the primitives sign-off run at commit c4d3b67, whose verdict is SIGNOFF OPEN for the one open item below.

The guard ring holds no device, and the sign-off command refuses to compare a schematic without one. Its LVS item is therefore left open with a `tool:` reason. In its place, rules/ring_cell.py checks that the rings are closed, that the labels sit on the right nets and that the p+ ring encloses the whole deep n-well.
