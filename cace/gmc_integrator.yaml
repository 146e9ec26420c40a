# gmc_integrator characterization

name: gmc_integrator
description: Fully differential Gm-C integrator for IHP SG13G2 thick-oxide devices at 3.3 V, tuned by V_C
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: cace/templates
  scripts: cace/scripts

pins:
  inp:
    description: Differential input, positive side
    type: signal
    direction: input
  inn:
    description: Differential input, negative side
    type: signal
    direction: input
  outp:
    description: Differential output, positive side
    type: signal
    direction: output
  outn:
    description: Differential output, negative side
    type: signal
    direction: output
  vc:
    description: g_m control
    type: signal
    direction: input
    Vmin: 1.4
    Vmax: 2.2
  vdd:
    description: Supply
    type: power
    direction: inout
    Vmin: 3.3
    Vmax: 3.3
  vss:
    description: Ground and substrate
    type: ground
    direction: inout

# The corner names select sections of cace/corners.lib, which bind the model
# sections and the temperature together.
default_conditions:
  vdd:
    display: Supply
    unit: V
    typical: 3.3
  vc:
    display: V_C
    unit: V
    typical: 1.8
  corner:
    display: Corner
    enumerate: [tt, ss_hot, ff_cold, sf, fs]
  seed:
    display: Mismatch seed
    typical: 1

parameters:
  dc_gain:
    display: DC gain
    description: Differential DC gain at 1 Hz, inputs at 1.65 V, outputs free
    tool:
      ngspice:
        template: ac.sch
        variables: [dc_gain, ugf, phase_ugf]
    spec:
      dc_gain:
        display: DC gain
        unit: dB
        minimum:
          value: 30
      ugf:
        display: Unity-gain frequency
        unit: MHz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
      phase_ugf:
        display: Phase at the unity-gain frequency
        unit: deg
        minimum:
          value: any
        maximum:
          value: any
    conditions:
      vc:
        enumerate: [1.4, 1.8, 2.2]

  ac_response:
    display: Open-loop gain and phase
    description: Differential gain and phase from 1 Hz to 1 GHz, outputs free, V_C = 1.8 V
    tool:
      ngspice:
        template: ac_sweep.sch
        variables: [frequency, gain_db, phase_deg]
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]
    variables:
      frequency:
        display: Frequency
        unit: Hz
      gain_db:
        display: Gain
        unit: dB
      phase_deg:
        display: Phase
        unit: deg
    plot:
      gain_vs_frequency:
        type: semilogx
        xaxis: frequency
        yaxis: gain_db
        grid: true
      phase_vs_frequency:
        type: semilogx
        xaxis: frequency
        yaxis: phase_deg
        grid: true

  gout:
    display: Output conductance
    description: Net differential output conductance seen by a floating source, sign kept
    tool:
      ngspice:
        template: gout.sch
        variables: [gout, gout_self_cm]
    spec:
      gout:
        display: g_out, inputs at 1.65 V
        unit: nS
        minimum:
          value: 0
      gout_self_cm:
        display: g_out, inputs at the own output common mode
        unit: nS
        minimum:
          value: 0
    conditions:
      vc:
        enumerate: [1.4, 1.8, 2.2]

  gout_mismatch:
    display: Output conductance over mismatch
    description: g_out of 40 fixed-seed mismatch samples at tt, V_C = 1.8 V
    tool:
      ngspice:
        template: gout.sch
        variables: [gout, null]
    spec:
      gout:
        display: g_out over mismatch
        unit: nS
        minimum:
          value: 0
    conditions:
      corner:
        enumerate: [tt_mismatch]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  tune:
    display: g_m and tuning span
    description: g_m from a 4 mV DC sweep at V_C = 1.4, 1.8 and 2.2 V, outputs held at 1.65 V
    tool:
      ngspice:
        template: tune.sch
        variables: [gm_low, gm, gm_high, tune_up, tune_down, null]
    spec:
      gm_low:
        display: g_m at V_C = 1.4 V
        unit: uS
        typical:
          value: any
      gm:
        display: g_m at V_C = 1.8 V
        unit: uS
        typical:
          value: any
      gm_high:
        display: g_m at V_C = 2.2 V
        unit: uS
        typical:
          value: any
      tune_up:
        display: Tuning up, g_m(2.2 V) / g_m(1.8 V) - 1
        unit: "%"
        minimum:
          value: 15
      tune_down:
        display: Tuning down, 1 - g_m(1.4 V) / g_m(1.8 V)
        unit: "%"
        minimum:
          value: 15

  gm_vs_vc:
    display: g_m against V_C
    description: g_m from a 4 mV DC sweep at each V_C, outputs held at 1.65 V
    tool:
      ngspice:
        template: gm_sweep.sch
        variables: [gm_us]
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]
      vc:
        enumerate: [1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2]
    variables:
      gm_us:
        display: g_m
        unit: uS
    plot:
      gm_vs_vc:
        type: xyplot
        xaxis: vc
        yaxis: gm_us
        grid: true

  thd:
    display: THD
    description: 0.8 Vpp differential at 100 kHz, outputs held at 1.65 V, ten harmonics
    tool:
      ngspice:
        template: thd.sch
        variables: [thd, thd_self_cm]
    spec:
      thd:
        display: THD, outputs held
        unit: "%"
        maximum:
          value: 1
      thd_self_cm:
        display: THD, inputs at the own output common mode
        unit: "%"
        maximum:
          value: 1
    conditions:
      vc:
        enumerate: [1.4, 1.8, 2.2]

  supply:
    display: Supply current and output common mode
    description: Operating point with the inputs at 1.65 V and the outputs free
    tool:
      ngspice:
        template: supply.sch
        variables: [idd, vocm]
    spec:
      idd:
        display: Supply current
        unit: uA
        maximum:
          value: 400
      vocm:
        display: Output common mode
        unit: V
        minimum:
          value: 1.35
        maximum:
          value: 1.95
    conditions:
      vc:
        enumerate: [1.4, 1.8, 2.2]

  offset:
    display: Input offset
    description: Input-referred offset of 40 fixed-seed mismatch samples at tt, and their sigma
    tool:
      ngspice:
        template: offset.sch
        collate: seed
        variables: [vos]
        script: sigma.py
        script_variables: [vos_sigma]
    spec:
      vos:
        display: Input offset of one sample
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
      vos_sigma:
        display: Input offset sigma
        unit: mV
        maximum:
          value: 4
    conditions:
      corner:
        enumerate: [tt_mismatch]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
                    21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  noise:
    display: Input noise
    description: Input-referred noise density at 100 kHz, outputs free
    tool:
      ngspice:
        template: noise.sch
        variables: [vn]
    spec:
      vn:
        display: Input noise at 100 kHz
        unit: nV/rtHz
        maximum:
          value: 100

  noise_spectrum:
    display: Input noise against frequency
    description: Input-referred noise density from 10 Hz to 100 MHz, outputs free
    tool:
      ngspice:
        template: noise_sweep.sch
        variables: [frequency, vn_nv]
    conditions:
      corner:
        enumerate: [tt, ss_hot, ff_cold]
    variables:
      frequency:
        display: Frequency
        unit: Hz
      vn_nv:
        display: Input noise
        unit: nV/rtHz
    plot:
      noise_vs_frequency:
        type: loglog
        xaxis: frequency
        yaxis: vn_nv
        grid: true

  startup:
    display: Start-up
    description: Time from the start of a 10 us supply ramp until the output common mode stays within 50 mV of its end value
    tool:
      ngspice:
        template: startup.sch
        variables: [settle, vout_end]
    spec:
      settle:
        display: Start-up time
        unit: us
        maximum:
          value: 20
      vout_end:
        display: Differential output at 100 us
        unit: mV
        typical:
          value: any

  area:
    display: Area
    description: Bounding box of the layout
    tool:
      magic_area
    spec:
      area:
        display: Area
        unit: µm²
        maximum:
          value: 15000
