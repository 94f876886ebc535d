name: ladder
description: 8-bit, 128-tap Kelvin reference ladder of the 2-bit-per-cycle resistive-DAC SAR ADC
PDK: sky130A
cace_format: 5.2

authorship: {}

# The schematic folder is made by make cace-ladder. It links xschem/ladder.sch
# and ladder.sym and holds an xschemrc that puts the project on the symbol path.
# The extracted netlist (netlist/rcx) is written by signoff extract after the
# layout is built, so CACE finds it newer than the GDS and does not extract.
paths:
  root: ..
  schematic: build/cace/xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs

pins:
  VREFP:
    description: Top of the ladder, tap 128
    type: signal
    direction: inout
  VREFN:
    description: Bottom of the ladder, tap 0
    type: signal
    direction: inout
  VRHP:
    description: Upper reference of the positive side
    type: signal
    direction: output
  VRLP:
    description: Lower reference of the positive side
    type: signal
    direction: output
  VRHN:
    description: Upper reference of the negative side
    type: signal
    direction: output
  VRLN:
    description: Lower reference of the negative side
    type: signal
    direction: output
  P2:
    description: Cycle 2 of the conversion, high true
    type: digital
    direction: input
  P3:
    description: Cycle 3 of the conversion, high true
    type: digital
    direction: input
  P4:
    description: Cycle 4 of the conversion, high true
    type: digital
    direction: input
  B7:2:
    description: Resolved bits, valid from the cycle that resolves them
    type: digital
    direction: input
  VDDD:
    description: Decoder supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  VSSD:
    description: Decoder ground
    type: ground
    direction: inout
  VDDA:
    description: Analog supply, not connected to any device in the schematic
    type: power
    direction: inout
  VSSA:
    description: Body of the tap switches and the resistors
    type: ground
    direction: inout

# The corner parameters are those of the sign-off corners.
default_conditions:
  vdd:
    display: VDD
    description: Supply of the decoder and the testbench's logic levels
    unit: V
    typical: 1.8
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  corner:
    display: Corner
    description: Process corner, where ss takes high R and C and ff low R and C as in the sign-off corners, and _mm adds mismatch
    typical: tt
  seed:
    display: Seed
    description: Seed of the mismatch sample
    typical: 1
  vrefp:
    display: VREFP
    unit: V
    typical: 0.5
  vcm:
    display: VCM
    unit: V
    typical: 0.25
  cref:
    display: Bus load
    unit: F
    typical: 1e-13
  catt:
    display: Attenuator load
    unit: F
    typical: 2e-13
  rsource:
    display: Source resistance
    unit: Ω
    typical: 50

parameters:
  linearity:
    display: Linearity and current
    description: Every tap at the operating point with the idle selection, endpoint fit over the 255 levels, LSB = VREFP/256
    spec:
      inl:
        display: INL
        description: Largest |INL| over the 255 levels
        unit: LSB
        typical:
          value: any
        maximum:
          value: 0.5
      dnl:
        display: DNL
        description: Largest |DNL| between adjacent levels
        unit: LSB
        typical:
          value: any
        maximum:
          value: 0.5
      current:
        display: Ladder current
        description: DC current drawn from VREFP
        unit: mA
        typical:
          value: any
        maximum:
          value: 1.5
    tool:
      ngspice:
        template: ladder_linearity.sch
        format: ascii
        suffix: .data
        variables: [inl, dnl, current]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        minimum: 1.62
        typical: 1.8
        maximum: 1.98
      temperature:
        minimum: -40
        typical: 27
        maximum: 125
      corner:
        enumerate: [tt, ss, ff]

  linearity_mismatch:
    display: Linearity with mismatch
    description: As the linearity, over 30 mismatch samples with fixed seeds at each corner
    spec:
      inl:
        display: INL with mismatch
        description: Largest |INL| over the 255 levels, every sample
        unit: LSB
        typical:
          value: any
        maximum:
          value: 0.5
      dnl:
        display: DNL with mismatch
        description: Largest |DNL| between adjacent levels, every sample
        unit: LSB
        typical:
          value: any
        maximum:
          value: 0.5
    tool:
      ngspice:
        template: ladder_linearity.sch
        format: ascii
        suffix: .data
        variables: [inl, dnl, null]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm, ss_mm, ff_mm]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  settle:
    display: Settling
    description: Three conversions with all four buses switching, 8 ns a cycle, cref on each bus
    spec:
      settle:
        display: Settling time
        description: From the 50% point of the code edge to the last entry into 0.5 LSB of the final value, worst step and bus
        unit: ns
        typical:
          value: any
        maximum:
          value: 5
    tool:
      ngspice:
        template: ladder_settle.sch
        format: ascii
        suffix: .data
        variables: [settle]
        spiceinit_path: cace/spiceinit
    conditions:
      vdd:
        minimum: 1.62
        typical: 1.8
        maximum: 1.98
      temperature:
        minimum: -40
        typical: 27
        maximum: 125
      corner:
        enumerate: [tt, ss, ff]
