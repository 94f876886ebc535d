# Signed-off variants of the primitives, as generator and parameters. The
# eight-finger unit and its row are the ladder's (sizing note, Choice with
# the extracted wiring), and the one-finger unit, its row and the 1 um
# switch the step attenuator's (sizing note, Step attenuator).
set primitives {
    unit_resistor {fingers 4 length 0.51}
    tap_switch    {width 4 length 0.15}
    guard_ring    {inner_width 20 inner_height 20 width 0.6 deep_nwell 1}
    matched_pair  {unit unit_resistor unit_parameters {fingers 4 length 0.51} count 2}
    dummy_row     {unit unit_resistor unit_parameters {fingers 4 length 0.51} count 8 dummies 1}
    unit_resistor {fingers 8 length 0.51}
    dummy_row     {unit unit_resistor unit_parameters {fingers 8 length 0.51} count 8 dummies 1}
    unit_resistor {fingers 1 length 0.51}
    tap_switch    {width 1 length 0.15}
    dummy_row     {unit unit_resistor unit_parameters {fingers 1 length 0.51} count 8 dummies 1}
}
