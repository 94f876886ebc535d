name: attenuator
description: Switched resistive step attenuator, eight states from 0 dB to -21 dB in 3 dB steps
PDK: sky130A
cace_format: 5.2

authorship: {}

# Schematic only until the layout is built. make cace-attenuator-schematic
# links xschem/attenuator.sch and attenuator.sym into the schematic folder
# beside the ladder's. The runs go to a folder of their own, so the ladder's
# plot target still finds its newest run under build/cace/runs.
paths:
  root: ..
  schematic: build/cace/xschem
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs/attenuator

pins:
  INP:
    description: Positive input, one end of the 112-unit string
    type: signal
    direction: input
  INN:
    description: Negative input, the other end of the string
    type: signal
    direction: input
  OUTP:
    description: Positive output, from the state's tap counted from INP
    type: signal
    direction: output
  OUTN:
    description: Negative output, from the state's tap counted from INN
    type: signal
    direction: output
  A2:0:
    description: State, 0 for 0 dB to 7 for -21 dB, A2 the most significant bit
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
    description: Deep n-well bias, not connected to any device in the schematic
    type: power
    direction: inout
  VSSA:
    description: Body of the tap switches and the resistors
    type: ground
    direction: inout

# The corner parameters are those of the sign-off corners. vrefp and cref
# are the ladder's and reach no device here.
default_conditions:
  vdd:
    display: VDD
    description: Supply of the decoder, VDDA and the testbench's state levels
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
    description: Common mode of the inputs
    unit: V
    typical: 0.25
  cref:
    display: Bus load
    unit: F
    typical: 1e-13
  catt:
    display: Attenuator load
    description: Capacitance on each output
    unit: F
    typical: 2e-13
  rsource:
    display: Source resistance
    description: Resistance in series with each input
    unit: Ω
    typical: 50

parameters:
  gain:
    display: Gain steps
    description: Differential gain of every state at 1 MHz, rsource on each input and catt on each output
    spec:
      step_error:
        display: Step error
        description: Largest |gain(k) - gain(k+1) - 3 dB| over the seven steps
        unit: dB
        typical:
          value: any
        maximum:
          value: 0.25
    tool:
      ngspice:
        template: attenuator_gain.sch
        format: ascii
        suffix: .data
        variables: [step_error]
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

  gain_mismatch:
    display: Gain steps with mismatch
    description: As the gain steps, over 30 mismatch samples with fixed seeds at each corner, 1.8 V and 27 °C
    spec:
      step_error:
        display: Step error with mismatch
        description: Largest |gain(k) - gain(k+1) - 3 dB| over the seven steps, every sample
        unit: dB
        typical:
          value: any
        maximum:
          value: 0.25
    tool:
      ngspice:
        template: attenuator_gain.sch
        format: ascii
        suffix: .data
        variables: [step_error]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: [tt_mm, ss_mm, ff_mm]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  bandwidth:
    display: Bandwidth
    description: AC sweep of every state from 1 MHz to 10 GHz, rsource on each input and catt on each output, -3 dB against the state's gain at 1 MHz
    spec:
      bandwidth:
        display: Bandwidth
        description: Smallest -3 dB bandwidth over the eight states
        unit: MHz
        typical:
          value: any
        minimum:
          value: 100
      bandwidth_0:
        display: Bandwidth, state 0
        description: -3 dB bandwidth of state 0 (0 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_1:
        display: Bandwidth, state 1
        description: -3 dB bandwidth of state 1 (-3 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_2:
        display: Bandwidth, state 2
        description: -3 dB bandwidth of state 2 (-6 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_3:
        display: Bandwidth, state 3
        description: -3 dB bandwidth of state 3 (-9 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_4:
        display: Bandwidth, state 4
        description: -3 dB bandwidth of state 4 (-12 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_5:
        display: Bandwidth, state 5
        description: -3 dB bandwidth of state 5 (-15 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_6:
        display: Bandwidth, state 6
        description: -3 dB bandwidth of state 6 (-18 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
      bandwidth_7:
        display: Bandwidth, state 7
        description: -3 dB bandwidth of state 7 (-21 dB)
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
    tool:
      ngspice:
        template: attenuator_bandwidth.sch
        format: ascii
        suffix: .data
        variables: [bandwidth, bandwidth_0, bandwidth_1, bandwidth_2, bandwidth_3, bandwidth_4, bandwidth_5, bandwidth_6, bandwidth_7]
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
