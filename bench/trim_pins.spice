* napvfc trim pin levels

* Pin k carries bit k of the code, pin 6 inverted, so that all-low pins give code 64.
.csparam level0 = {vdd_core * (floor(code / 1) - 2 * floor(code / 2))}
.csparam level1 = {vdd_core * (floor(code / 2) - 2 * floor(code / 4))}
.csparam level2 = {vdd_core * (floor(code / 4) - 2 * floor(code / 8))}
.csparam level3 = {vdd_core * (floor(code / 8) - 2 * floor(code / 16))}
.csparam level4 = {vdd_core * (floor(code / 16) - 2 * floor(code / 32))}
.csparam level5 = {vdd_core * (floor(code / 32) - 2 * floor(code / 64))}
.csparam level6 = {vdd_core * (1 - floor(code / 64) + 2 * floor(code / 128))}
