name: senseamp
description: a stand-in datasheet for the summary's names
PDK: ihp-sg13g2
paths:
  root: ../../..
default_conditions:
  corner:
    enumerate: [tt, ss_cold]
parameters:
  delay:
    display: delay
    tool: ngspice
  offset_spread:
    display: spread
    tool: ngspice
  area:
    tool: magic_area
  energy:
    display: energy
    tool: ngspice
