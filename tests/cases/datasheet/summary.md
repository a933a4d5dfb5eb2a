
# CACE Summary for senseamp

**netlist source**: pex

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| delay                | ngspice              | delay_ps_greatest    |               ​ |          ​ |            ​ |          ​ |       400 ps | 529.092 ps |   Fail ❌    |
| spread               | ngspice              | offset_mv_low        |          -24 mV | -22.861 mV |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| spread               | ngspice              | offset_mv_high       |               ​ |          ​ |            ​ |          ​ |        24 mV | 21.475 mV |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |       80 µm² | 83.354 µm² |   Fail ❌    |
| energy               | ngspice              | energy_fj_greatest   |               ​ |          ​ |            ​ |          ​ |        60 fJ |          ​ |   Skip 🟧    |
