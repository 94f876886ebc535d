# Blocks built by make layouts, as generator and parameters
set blocks {
    tap_decoder {}
    ladder {}
}
