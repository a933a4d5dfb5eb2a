# The sense amplifier's rows in CACE's datasheet format, run by
# `bin/taysize datasheet senseamp`, which writes the templates from
# benches/senseamp, the corner files from the locked limits file and the
# netlist that `signoff extract` draws from the layout into build/cace first.
# Each row of signoff/senseamp.toml and its locked limits file is a parameter
# of the same name, limit and unit.
name: senseamp
description: StrongARM latch sense amplifier with PMOS input isolation and buffered outputs
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../../..
  schematic: cells/senseamp
  layout: build/gds
  magic: build/mag
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cells/senseamp/cace/scripts
  runs: build/cace/runs

pins:
  BL:
    description: bitline, precharged to VDD
    type: signal
    direction: input
  BLB:
    description: complementary bitline, precharged to VDD
    type: signal
    direction: input
  SAE:
    description: sense enable, high to decide
    type: digital
    direction: input
  Q:
    description: decision, high when BL is above BLB, low while SAE is low
    type: digital
    direction: output
  QB:
    description: complementary decision, low while SAE is low
    type: digital
    direction: output
  VDD:
    description: 1.2 V core supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

# CONDITIONS
# A corner names its process, supply and temperature together, as the locked
# limits file does, so the corner files carry all three.
default_conditions:
  corner:
    description: corner of the locked limits file
    enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot]

# PARAMETERS
# Each ngspice run reads the project's .spiceinit, which loads the kit's
# models and keeps ngspice to one thread. A template is named BENCH.FIGURE, then mismatch for the mismatch models,
# temperature or vdd where a condition overrides the corner's. The figure's
# values are written to the result file in the base unit of the row's unit,
# as CACE scales the limit. scripts/rows.py reduces them at each corner.
parameters:
  offset_sigma:
    display: offset sigma
    description: input-referred offset, sigma of 40 fixed-seed mismatch samples
    spec:
      offset_mv_sigma:
        unit: mV
        maximum:
          value: 8
    tool:
      ngspice:
        template: offset.offset_mv.mismatch.sch
        collate: seed
        variables: [offset_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [offset_mv_sigma]
    conditions:
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  offset_spread:
    display: offset spread
    description: mean offset plus and minus three sigma, same 40 samples
    spec:
      offset_mv_low:
        unit: mV
        minimum:
          value: -24
      offset_mv_high:
        unit: mV
        maximum:
          value: 24
    tool:
      ngspice:
        template: offset.offset_mv.mismatch.sch
        collate: seed
        variables: [offset_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [offset_mv_low, offset_mv_high]
    conditions:
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  delay:
    display: delay
    description: enable to output, 50 mV input split, either sense
    spec:
      delay_ps_greatest:
        unit: ps
        maximum:
          value: 400
    tool:
      ngspice:
        template: decide.delay_ps.sch
        variables: [delay_ps]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [delay_ps_greatest]

  energy:
    display: energy
    description: energy per decision at 1.2 V, enable drive included, at tt only as the specification states
    spec:
      energy_fj_greatest:
        unit: fJ
        maximum:
          value: 60
    tool:
      ngspice:
        template: decide.energy_fj.sch
        variables: [energy_fj]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [energy_fj_greatest]
    conditions:
      corner:
        enumerate: [tt]

  standby:
    display: standby current
    description: supply current with enable low, at 27 C
    spec:
      current_na_greatest:
        unit: nA
        maximum:
          value: 10
    tool:
      ngspice:
        template: standby.current_na.temperature.sch
        variables: [current_na]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [current_na_greatest]
    conditions:
      temperature:
        enumerate: [27]

  kickback:
    display: kickback
    description: largest excursion of either 20 fF bitline while enable is high
    spec:
      kickback_mv_greatest:
        unit: mV
        maximum:
          value: 20
    tool:
      ngspice:
        template: decide.kickback_mv.sch
        variables: [kickback_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [kickback_mv_greatest]

  area:
    display: area
    description: layout bounding box
    spec:
      area:
        unit: µm²
        maximum:
          value: 80
    tool: magic_area

  offset_aged:
    display: offset sigma after ageing
    description: offset sigma after the stated ageing, 40 fixed-seed samples, stretch; the aged bench does not exist yet
    spec:
      offset_mv_sigma:
        unit: mV
        maximum:
          value: 8
    tool:
      ngspice:
        template: aged.offset_mv.mismatch.sch
        collate: seed
        variables: [offset_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [offset_mv_sigma]
    conditions:
      corner:
        enumerate: [tt]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]

  standby_hot:
    display: standby current at 85 C
    description: supply current with enable low, at 85 C, stretch
    spec:
      current_na_greatest:
        unit: nA
        maximum:
          value: 10
    tool:
      ngspice:
        template: standby.current_na.temperature.sch
        variables: [current_na]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [current_na_greatest]
    conditions:
      temperature:
        enumerate: [85]

  develop_delay:
    display: develop delay
    description: enable to output, bitline split developing to 50 mV over 300 ps, either sense, both reads, stretch
    spec:
      delay_ps_greatest:
        unit: ps
        maximum:
          value: 400
    tool:
      ngspice:
        template: develop.delay_ps.sch
        variables: [delay_ps]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [delay_ps_greatest]

  develop_split:
    display: develop input split
    description: split at the input gates at the enable edge of the develop bench, signed towards the data, the least matters, stretch
    spec:
      input_split_mv_least:
        unit: mV
        minimum:
          value: any
    tool:
      ngspice:
        template: develop.input_split_mv.sch
        variables: [input_split_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [input_split_mv_least]

  input_capacitance:
    display: input capacitance
    description: capacitance that each bitline sees at 1 MHz with enable low, the other bitline held, stretch
    spec:
      cin_ff_greatest:
        unit: fF
        maximum:
          value: any
    tool:
      ngspice:
        template: input.cin_ff.sch
        variables: [cin_ff]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [cin_ff_greatest]

  input_time_constant:
    display: input time constant
    description: bitline step to 63.2% of its input gate's change, enable low, each side, stretch
    spec:
      tau_ps_greatest:
        unit: ps
        maximum:
          value: any
    tool:
      ngspice:
        template: input.tau_ps.sch
        variables: [tau_ps]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [tau_ps_greatest]

  offset_systematic:
    display: systematic offset
    description: input-referred offset of the nominal search, no mismatch, stretch
    spec:
      offset_mv_extreme:
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: offset.offset_mv.sch
        variables: [offset_mv]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [offset_mv_extreme]

  # A characterisation for the datasheet's plot, not a row: the worst delay
  # at tt against the supply at the three temperatures of the corners
  delay_supply:
    display: delay against supply
    description: worst delay of the decide bench at the tt process against the supply at -40, 27 and 85 C
    spec:
      delay_ps_greatest:
        unit: ps
        maximum:
          value: any
    tool:
      ngspice:
        template: decide.delay_ps.temperature.vdd.sch
        variables: [delay_ps]
        script: rows.py
        spiceinit_path: .spiceinit
        script_variables: [delay_ps_greatest]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.08, 1.14, 1.2, 1.26, 1.32]
