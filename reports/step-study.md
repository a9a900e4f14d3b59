# Step study

Written by `crimp study -kind step -jobs 8 -out build/study/steps.md` at commit 63d7453 (with uncommitted changes), on sg13g2_dfrbp_1 with the kit's own SPICE netlist at fast, typ, slow. Every deck kind ran at the smallest, middle and largest index of both of its axes, at the plain1 reference and at each candidate setting. Setup and hold were searched by both criteria to 0.05 ps, so that the search's rounding hides no step error. A setting is acceptable for a kind where every value lies within a quarter of its bound of the reference value and no run is void. The cost is the seconds of all of its runs, measured side by side in one run of the pool.

| kind | setting | transients | seconds | seconds a transient | worst share of a quarter bound | worst item | step error (ps) | within 0.1 ps | void |
|---|---|---|---|---|---|---|---|---|---|
| clock | plain1 | 18 | 99.8 | 5.542 | 0.00 | slow CLK to Q cell_rise 0.0186/0.001 | +0.000 | yes | 0 |
| clock | plain20 | 18 | 11.9 | 0.662 | 1.70 | slow CLK to Q rise_transition 0.0186/0.001 | +0.898 | no | 0 |
| clock | plain5 | 18 | 24.6 | 1.365 | 0.74 | fast CLK to Q_N fall_transition 0.0186/0.001 | +0.372 | no | 0 |
| clock | plain2 | 18 | 53.0 | 2.944 | 0.19 | fast CLK to Q rise_transition 0.0186/0.001 | +0.097 | yes | 0 |
| clock | fine20 | 18 | 18.2 | 1.013 | 0.85 | slow CLK to Q rise_transition 0.0186/0.001 | +0.446 | no | 0 |
| clock | fine10 | 18 | 30.4 | 1.691 | 0.74 | typ CLK to Q rise_transition 0.0186/0.001 | +0.370 | no | 0 |
| clock | fine5 | 18 | 49.5 | 2.749 | 0.18 | typ CLK to Q fall_transition 0.0186/0.001 | +0.092 | yes | 0 |
| reset | plain1 | 18 | 147.0 | 8.166 | 0.00 | slow RESET_B to Q cell_fall 0.0186/0.001 | +0.000 | yes | 0 |
| reset | plain20 | 18 | 17.9 | 0.992 | 2.04 | slow RESET_B to Q fall_transition 0.0186/0.001 | +1.109 | no | 0 |
| reset | plain5 | 18 | 35.3 | 1.962 | 0.75 | typ RESET_B to Q fall_transition 0.0186/0.001 | +0.376 | no | 0 |
| reset | plain2 | 18 | 84.7 | 4.706 | 0.25 | fast RESET_B to Q fall_transition 0.0186/0.001 | +0.126 | no | 0 |
| reset | fine20 | 18 | 23.9 | 1.330 | 0.58 | fast RESET_B to Q_N rise_transition 0.0186/0.001 | +0.289 | no | 0 |
| reset | fine10 | 18 | 34.1 | 1.896 | 0.35 | fast RESET_B to Q_N rise_transition 0.0186/0.001 | +0.177 | no | 0 |
| reset | fine5 | 18 | 54.5 | 3.029 | 0.10 | typ RESET_B to Q_N rise_transition 0.0186/0.001 | +0.050 | yes | 0 |
| capacitance | plain1 | 18 | 52.1 | 2.894 | 0.00 | slow CLK rise Q=0 | +0.000 fF | yes | 0 |
| capacitance | plain20 | 18 | 8.1 | 0.451 | 1.35 | fast RESET_B rise Q=1 | -0.080 fF | no | 0 |
| capacitance | plain5 | 18 | 14.9 | 0.825 | 0.18 | slow RESET_B rise Q=0 | -0.008 fF | yes | 0 |
| capacitance | plain2 | 18 | 31.0 | 1.724 | 0.04 | slow RESET_B rise Q=0 | -0.002 fF | yes | 0 |
| capacitance | fine20 | 18 | 9.0 | 0.503 | 1.43 | slow RESET_B fall Q=0 | -0.061 fF | no | 0 |
| capacitance | fine10 | 18 | 13.6 | 0.755 | 0.64 | slow RESET_B fall Q=0 | -0.027 fF | no | 0 |
| capacitance | fine5 | 18 | 19.4 | 1.079 | 0.27 | slow RESET_B fall Q=0 | -0.012 fF | no | 0 |
| setup | plain1 | 402 | 1359.5 | 3.382 | 0.00 | slow D rise pushout 0.0186/0.0186 | +0.000 | yes | 0 |
| setup | plain20 | 400 | 102.5 | 0.256 | 1.71 | fast D fall pushout 0.0186/0.0186 | -1.531 | no | 0 |
| setup | plain5 | 402 | 312.9 | 0.778 | 0.07 | fast D fall pushout 0.0186/0.0186 | -0.063 | no | 0 |
| setup | plain2 | 402 | 717.4 | 1.785 | 0.03 | fast D fall pushout 2.5074/2.5074 | -0.094 | yes | 0 |
| setup | fine20 | 402 | 156.3 | 0.389 | 0.35 | typ D rise pass-fail 0.0186/0.0186 | +0.406 | no | 0 |
| setup | fine10 | 402 | 274.1 | 0.682 | 0.08 | slow D fall pass-fail 0.0186/0.0186 | +0.250 | no | 0 |
| setup | fine5 | 402 | 486.1 | 1.209 | 0.07 | slow D fall pass-fail 0.0186/0.0186 | +0.219 | no | 0 |
| hold | plain1 | 410 | 1493.3 | 3.642 | 0.00 | slow D rise pushout 0.0186/0.0186 | +0.000 | yes | 0 |
| hold | plain20 | 408 | 109.3 | 0.268 | 4.75 | typ D rise pushout 0.0186/0.0186 | +2.500 | no | 0 |
| hold | plain5 | 412 | 342.3 | 0.831 | 0.24 | typ D fall pass-fail 0.0186/0.0186 | -0.156 | no | 0 |
| hold | plain2 | 410 | 777.0 | 1.895 | 0.06 | fast D fall pass-fail 0.0186/0.0186 | -0.031 | no | 0 |
| hold | fine20 | 412 | 260.6 | 0.633 | 2.00 | slow D rise pushout 0.0186/0.0186 | -2.063 | no | 0 |
| hold | fine10 | 412 | 451.4 | 1.096 | 0.31 | fast D fall pass-fail 0.0186/0.0186 | -0.156 | no | 0 |
| hold | fine5 | 410 | 827.3 | 2.018 | 0.13 | fast D fall pass-fail 0.0186/0.0186 | -0.063 | yes | 0 |

| kind | characterisation | verify and second simulations |
|---|---|---|
| clock | fine20 | fine5 |
| reset | fine20 | fine5 |
| capacitance | fine10 | plain5 |
| setup | fine20 | plain2 |
| hold | plain5 | fine5 |

Every value of each kind, against the reference:

| kind | corner, item and point | reference | plain20 | plain5 | plain2 | fine20 | fine10 | fine5 |
|---|---|---|---|---|---|---|---|---|
| clock | fast CLK to Q cell_fall 0.0186/0.001 | 109.555 | 0.017 | -0.003 | 0.007 | 0.003 | -0.012 | -0.0 |
| clock | fast CLK to Q cell_fall 0.3294/0.0234 | 220.202 | -0.025 | 0.095 | 0.018 | 0.047 | 0.029 | -0.012 |
| clock | fast CLK to Q cell_fall 2.5074/0.3 | 771.894 | -0.014 | 0.058 | 0.011 | -0.022 | -0.019 | -0.022 |
| clock | fast CLK to Q cell_rise 0.0186/0.001 | 119.995 | 0.009 | 0.027 | 0.0 | 0.036 | 0.003 | -0.013 |
| clock | fast CLK to Q cell_rise 0.3294/0.0234 | 238.937 | -0.079 | 0.091 | 0.015 | 0.118 | 0.021 | -0.015 |
| clock | fast CLK to Q cell_rise 2.5074/0.3 | 901.45 | -0.009 | 0.008 | 0.005 | -0.062 | -0.035 | -0.019 |
| clock | fast CLK to Q fall_transition 0.0186/0.001 | 10.381 | 0.156 | 0.177 | 0.062 | 0.087 | 0.023 | 0.013 |
| clock | fast CLK to Q fall_transition 0.3294/0.0234 | 53.317 | 0.99 | 0.076 | 0.01 | 0.072 | 0.069 | 0.015 |
| clock | fast CLK to Q fall_transition 2.5074/0.3 | 615.108 | 0.119 | -0.004 | 0.001 | 0.036 | 0.016 | 0.009 |
| clock | fast CLK to Q rise_transition 0.0186/0.001 | 12.556 | 0.277 | 0.28 | 0.097 | 0.249 | 0.162 | 0.058 |
| clock | fast CLK to Q rise_transition 0.3294/0.0234 | 65.866 | 0.081 | 0.028 | 0.006 | 0.05 | 0.021 | 0.009 |
| clock | fast CLK to Q rise_transition 2.5074/0.3 | 773.692 | 0.037 | -0.006 | 0.001 | 0.063 | 0.024 | 0.011 |
| clock | fast CLK to Q_N cell_fall 0.0186/0.001 | 91.135 | 0.026 | -0.019 | -0.007 | -0.022 | -0.022 | -0.015 |
| clock | fast CLK to Q_N cell_fall 0.3294/0.0234 | 226.732 | -0.125 | 0.042 | 0.006 | -0.012 | -0.007 | -0.014 |
| clock | fast CLK to Q_N cell_fall 2.5074/0.3 | 819.101 | -0.012 | 0.01 | 0.002 | -0.036 | -0.026 | -0.015 |
| clock | fast CLK to Q_N cell_rise 0.0186/0.001 | 83.97 | 0.043 | 0.029 | 0.005 | 0.055 | -0.005 | -0.005 |
| clock | fast CLK to Q_N cell_rise 0.3294/0.0234 | 212.46 | -0.063 | 0.063 | 0.014 | 0.005 | 0.012 | -0.012 |
| clock | fast CLK to Q_N cell_rise 2.5074/0.3 | 844.23 | -0.027 | 0.03 | 0.005 | -0.022 | -0.031 | -0.019 |
| clock | fast CLK to Q_N fall_transition 0.0186/0.001 | 20.653 | 0.473 | 0.372 | 0.052 | 0.394 | 0.21 | 0.012 |
| clock | fast CLK to Q_N fall_transition 0.3294/0.0234 | 68.756 | 0.503 | 0.118 | 0.013 | 0.3 | 0.075 | 0.011 |
| clock | fast CLK to Q_N fall_transition 2.5074/0.3 | 617.428 | 0.119 | 0.008 | 0.001 | 0.047 | 0.018 | 0.008 |
| clock | fast CLK to Q_N rise_transition 0.0186/0.001 | 17.155 | 0.322 | 0.354 | 0.068 | 0.268 | 0.166 | 0.076 |
| clock | fast CLK to Q_N rise_transition 0.3294/0.0234 | 72.773 | 0.768 | 0.059 | 0.011 | 0.139 | 0.063 | 0.018 |
| clock | fast CLK to Q_N rise_transition 2.5074/0.3 | 774.713 | 0.095 | 0.004 | 0.001 | 0.044 | 0.021 | 0.011 |
| clock | slow CLK to Q cell_fall 0.0186/0.001 | 412.833 | 0.032 | -0.139 | -0.02 | -0.025 | -0.068 | -0.022 |
| clock | slow CLK to Q cell_fall 0.3294/0.0234 | 706.658 | 0.155 | 0.034 | 0.003 | 0.0 | -0.014 | -0.015 |
| clock | slow CLK to Q cell_fall 2.5074/0.3 | 2854.078 | 0.31 | 0.035 | 0.003 | -0.032 | -0.033 | -0.025 |
| clock | slow CLK to Q cell_rise 0.0186/0.001 | 453.487 | -0.052 | -0.181 | -0.039 | -0.117 | -0.082 | -0.035 |
| clock | slow CLK to Q cell_rise 0.3294/0.0234 | 764.009 | 0.005 | 0.027 | 0.003 | -0.027 | -0.024 | -0.014 |
| clock | slow CLK to Q cell_rise 2.5074/0.3 | 3186.845 | 0.164 | 0.021 | -0.012 | -0.055 | -0.043 | -0.029 |
| clock | slow CLK to Q fall_transition 0.0186/0.001 | 36.987 | 0.498 | 0.158 | 0.019 | 0.324 | 0.136 | 0.024 |
| clock | slow CLK to Q fall_transition 0.3294/0.0234 | 201.595 | 0.358 | 0.015 | 0.0 | 0.06 | 0.014 | 0.008 |
| clock | slow CLK to Q fall_transition 2.5074/0.3 | 2325.989 | -0.072 | -0.004 | 0.0 | 0.02 | 0.012 | 0.006 |
| clock | slow CLK to Q rise_transition 0.0186/0.001 | 42.206 | 0.898 | 0.184 | 0.008 | 0.446 | 0.091 | 0.017 |
| clock | slow CLK to Q rise_transition 0.3294/0.0234 | 237.611 | 0.358 | 0.013 | 0.005 | 0.084 | 0.021 | 0.01 |
| clock | slow CLK to Q rise_transition 2.5074/0.3 | 2786.044 | -0.07 | -0.006 | -0.002 | 0.02 | 0.013 | 0.007 |
| clock | slow CLK to Q_N cell_fall 0.0186/0.001 | 341.186 | -0.109 | -0.196 | -0.033 | -0.115 | -0.083 | -0.032 |
| clock | slow CLK to Q_N cell_fall 0.3294/0.0234 | 713.048 | -0.143 | 0.006 | -0.001 | -0.051 | -0.025 | -0.013 |
| clock | slow CLK to Q_N cell_fall 2.5074/0.3 | 2909.237 | 0.108 | 0.012 | 0.006 | -0.048 | -0.029 | -0.016 |
| clock | slow CLK to Q_N cell_rise 0.0186/0.001 | 314.791 | 0.09 | -0.148 | -0.022 | -0.052 | -0.064 | -0.02 |
| clock | slow CLK to Q_N cell_rise 0.3294/0.0234 | 668.153 | 0.109 | 0.027 | 0.002 | -0.013 | -0.011 | -0.011 |
| clock | slow CLK to Q_N cell_rise 2.5074/0.3 | 3061.616 | 0.225 | 0.018 | -0.001 | -0.046 | -0.03 | -0.022 |
| clock | slow CLK to Q_N fall_transition 0.0186/0.001 | 77.376 | 0.806 | 0.068 | 0.003 | 0.198 | 0.063 | 0.018 |
| clock | slow CLK to Q_N fall_transition 0.3294/0.0234 | 250.636 | 0.23 | 0.04 | 0.005 | 0.072 | 0.034 | 0.015 |
| clock | slow CLK to Q_N fall_transition 2.5074/0.3 | 2335.196 | 0.004 | -0.001 | -0.001 | 0.024 | 0.012 | 0.006 |
| clock | slow CLK to Q_N rise_transition 0.0186/0.001 | 61.133 | 1.084 | 0.088 | 0.018 | 0.192 | 0.06 | 0.021 |
| clock | slow CLK to Q_N rise_transition 0.3294/0.0234 | 258.984 | 0.356 | 0.037 | 0.004 | 0.076 | 0.037 | 0.014 |
| clock | slow CLK to Q_N rise_transition 2.5074/0.3 | 2790.588 | 0.005 | -0.002 | -0.001 | 0.033 | 0.015 | 0.008 |
| clock | typ CLK to Q cell_fall 0.0186/0.001 | 160.261 | 0.027 | 0.033 | -0.004 | 0.034 | -0.035 | -0.015 |
| clock | typ CLK to Q cell_fall 0.3294/0.0234 | 313.608 | 0.029 | 0.107 | 0.012 | 0.019 | 0.02 | -0.014 |
| clock | typ CLK to Q cell_fall 2.5074/0.3 | 1132.162 | -0.05 | 0.057 | 0.006 | -0.023 | -0.03 | -0.025 |
| clock | typ CLK to Q cell_rise 0.0186/0.001 | 181.142 | 0.004 | -0.012 | -0.01 | 0.021 | -0.035 | -0.023 |
| clock | typ CLK to Q cell_rise 0.3294/0.0234 | 346.993 | -0.025 | 0.045 | 0.008 | -0.013 | -0.004 | -0.016 |
| clock | typ CLK to Q cell_rise 2.5074/0.3 | 1357.667 | -0.001 | 0.029 | 0.007 | -0.023 | -0.022 | -0.018 |
| clock | typ CLK to Q fall_transition 0.0186/0.001 | 14.954 | 0.27 | 0.27 | 0.062 | 0.269 | 0.196 | 0.092 |
| clock | typ CLK to Q fall_transition 0.3294/0.0234 | 77.978 | 0.261 | 0.06 | 0.004 | 0.076 | 0.021 | 0.007 |
| clock | typ CLK to Q fall_transition 2.5074/0.3 | 897.955 | 0.017 | -0.001 | 0.0 | 0.039 | 0.013 | 0.006 |
| clock | typ CLK to Q rise_transition 0.0186/0.001 | 18.531 | 0.422 | 0.351 | 0.077 | 0.421 | 0.37 | 0.051 |
| clock | typ CLK to Q rise_transition 0.3294/0.0234 | 102.44 | 0.736 | 0.052 | 0.001 | 0.063 | 0.027 | 0.012 |
| clock | typ CLK to Q rise_transition 2.5074/0.3 | 1206.991 | -0.034 | -0.01 | -0.001 | 0.048 | 0.02 | 0.009 |
| clock | typ CLK to Q_N cell_fall 0.0186/0.001 | 136.518 | -0.024 | -0.027 | -0.014 | -0.075 | -0.032 | -0.019 |
| clock | typ CLK to Q_N cell_fall 0.3294/0.0234 | 326.022 | -0.12 | 0.032 | 0.004 | -0.006 | -0.019 | -0.016 |
| clock | typ CLK to Q_N cell_fall 2.5074/0.3 | 1191.611 | 0.012 | 0.014 | 0.003 | -0.039 | -0.027 | -0.014 |
| clock | typ CLK to Q_N cell_rise 0.0186/0.001 | 122.661 | 0.015 | 0.008 | -0.004 | 0.037 | -0.022 | -0.014 |
| clock | typ CLK to Q_N cell_rise 0.3294/0.0234 | 302.928 | 0.022 | 0.077 | 0.01 | 0.014 | 0.013 | -0.012 |
| clock | typ CLK to Q_N cell_rise 2.5074/0.3 | 1278.398 | -0.01 | 0.028 | 0.003 | -0.03 | -0.026 | -0.022 |
| clock | typ CLK to Q_N fall_transition 0.0186/0.001 | 31.406 | 0.493 | 0.201 | 0.019 | 0.284 | 0.181 | 0.019 |
| clock | typ CLK to Q_N fall_transition 0.3294/0.0234 | 101.34 | 0.401 | 0.049 | 0.012 | 0.114 | 0.053 | 0.021 |
| clock | typ CLK to Q_N fall_transition 2.5074/0.3 | 901.494 | -0.001 | 0.003 | 0.001 | 0.038 | 0.014 | 0.007 |
| clock | typ CLK to Q_N rise_transition 0.0186/0.001 | 24.659 | 0.414 | 0.265 | 0.026 | 0.27 | 0.141 | 0.02 |
| clock | typ CLK to Q_N rise_transition 0.3294/0.0234 | 110.521 | 0.681 | 0.076 | 0.007 | 0.14 | 0.061 | 0.015 |
| clock | typ CLK to Q_N rise_transition 2.5074/0.3 | 1208.454 | -0.149 | 0.003 | 0.0 | 0.043 | 0.021 | 0.01 |
| reset | fast RESET_B to Q cell_fall 0.0186/0.001 | 160.564 | -0.029 | -0.11 | -0.012 | -0.026 | -0.047 | -0.018 |
| reset | fast RESET_B to Q cell_fall 0.3294/0.0234 | 293.263 | 0.053 | 0.097 | 0.013 | 0.042 | -0.001 | -0.01 |
| reset | fast RESET_B to Q cell_fall 2.5074/0.3 | 957.377 | -0.342 | 0.023 | 0.004 | -0.117 | -0.051 | -0.032 |
| reset | fast RESET_B to Q fall_transition 0.0186/0.001 | 12.124 | 0.304 | 0.256 | 0.126 | 0.147 | 0.127 | 0.042 |
| reset | fast RESET_B to Q fall_transition 0.3294/0.0234 | 53.859 | 0.911 | 0.126 | 0.023 | 0.095 | 0.058 | 0.013 |
| reset | fast RESET_B to Q fall_transition 2.5074/0.3 | 615.112 | 0.14 | 0.008 | 0.0 | 0.058 | 0.021 | 0.008 |
| reset | fast RESET_B to Q_N cell_rise 0.0186/0.001 | 128.969 | -0.051 | -0.083 | -0.005 | 0.025 | -0.009 | -0.012 |
| reset | fast RESET_B to Q_N cell_rise 0.3294/0.0234 | 284.344 | -0.035 | 0.038 | 0.008 | -0.021 | -0.01 | -0.012 |
| reset | fast RESET_B to Q_N cell_rise 2.5074/0.3 | 1028.852 | -0.319 | -0.02 | -0.001 | -0.134 | -0.064 | -0.026 |
| reset | fast RESET_B to Q_N rise_transition 0.0186/0.001 | 24.13 | 0.246 | 0.192 | 0.056 | 0.289 | 0.177 | 0.025 |
| reset | fast RESET_B to Q_N rise_transition 0.3294/0.0234 | 80.348 | 1.063 | 0.053 | 0.016 | 0.123 | 0.091 | 0.016 |
| reset | fast RESET_B to Q_N rise_transition 2.5074/0.3 | 776.482 | 0.041 | 0.005 | 0.001 | 0.042 | 0.021 | 0.01 |
| reset | slow RESET_B to Q cell_fall 0.0186/0.001 | 637.021 | -0.091 | -0.206 | -0.025 | -0.155 | -0.112 | -0.012 |
| reset | slow RESET_B to Q cell_fall 0.3294/0.0234 | 934.996 | 0.271 | 0.016 | 0.009 | -0.038 | -0.032 | -0.016 |
| reset | slow RESET_B to Q cell_fall 2.5074/0.3 | 3295.794 | 0.225 | 0.007 | -0.003 | -0.081 | -0.048 | -0.028 |
| reset | slow RESET_B to Q fall_transition 0.0186/0.001 | 43.439 | 1.109 | 0.173 | 0.021 | 0.256 | 0.064 | 0.027 |
| reset | slow RESET_B to Q fall_transition 0.3294/0.0234 | 203.388 | 0.201 | 0.019 | 0.002 | 0.069 | 0.028 | 0.01 |
| reset | slow RESET_B to Q fall_transition 2.5074/0.3 | 2325.994 | -0.062 | -0.004 | -0.001 | 0.017 | 0.01 | 0.006 |
| reset | slow RESET_B to Q_N cell_rise 0.0186/0.001 | 509.543 | -0.193 | -0.202 | -0.023 | -0.115 | -0.104 | -0.004 |
| reset | slow RESET_B to Q_N cell_rise 0.3294/0.0234 | 905.585 | -0.015 | 0.014 | 0.006 | -0.037 | -0.024 | -0.013 |
| reset | slow RESET_B to Q_N cell_rise 2.5074/0.3 | 3498.39 | 0.044 | -0.008 | -0.005 | -0.079 | -0.043 | -0.022 |
| reset | slow RESET_B to Q_N rise_transition 0.0186/0.001 | 93.473 | 0.645 | 0.059 | 0.006 | 0.159 | 0.056 | 0.01 |
| reset | slow RESET_B to Q_N rise_transition 0.3294/0.0234 | 286.611 | 0.332 | 0.036 | 0.005 | 0.073 | 0.039 | 0.015 |
| reset | slow RESET_B to Q_N rise_transition 2.5074/0.3 | 2799.181 | 0.013 | 0.001 | -0.001 | 0.033 | 0.016 | 0.008 |
| reset | typ RESET_B to Q cell_fall 0.0186/0.001 | 238.691 | -0.049 | -0.116 | -0.014 | -0.06 | -0.05 | -0.026 |
| reset | typ RESET_B to Q cell_fall 0.3294/0.0234 | 412.045 | 0.092 | 0.077 | 0.009 | 0.027 | 0.002 | -0.013 |
| reset | typ RESET_B to Q cell_fall 2.5074/0.3 | 1403.894 | -0.313 | 0.019 | -0.007 | -0.088 | -0.051 | -0.038 |
| reset | typ RESET_B to Q fall_transition 0.0186/0.001 | 17.401 | 0.355 | 0.376 | 0.038 | 0.215 | 0.158 | 0.02 |
| reset | typ RESET_B to Q fall_transition 0.3294/0.0234 | 78.748 | 0.731 | 0.03 | 0.005 | 0.235 | 0.079 | 0.013 |
| reset | typ RESET_B to Q fall_transition 2.5074/0.3 | 897.957 | 0.053 | 0.004 | 0.001 | 0.034 | 0.017 | 0.007 |
| reset | typ RESET_B to Q_N cell_rise 0.0186/0.001 | 192.021 | 0.049 | -0.094 | -0.014 | -0.039 | -0.066 | -0.023 |
| reset | typ RESET_B to Q_N cell_rise 0.3294/0.0234 | 399.813 | -0.002 | 0.042 | 0.006 | 0.031 | -0.013 | -0.01 |
| reset | typ RESET_B to Q_N cell_rise 2.5074/0.3 | 1548.596 | -0.413 | -0.013 | -0.009 | -0.133 | -0.058 | -0.032 |
| reset | typ RESET_B to Q_N rise_transition 0.0186/0.001 | 35.49 | 0.553 | 0.166 | 0.022 | 0.209 | 0.123 | 0.05 |
| reset | typ RESET_B to Q_N rise_transition 0.3294/0.0234 | 120.461 | 0.552 | 0.036 | 0.006 | 0.163 | 0.034 | 0.018 |
| reset | typ RESET_B to Q_N rise_transition 2.5074/0.3 | 1210.826 | 0.031 | 0.003 | 0.0 | 0.035 | 0.019 | 0.009 |
| capacitance | fast CLK fall Q=0 | 3.954 | -0.006 | -0.005 | -0.001 | 0.001 | 0.001 | 0.001 |
| capacitance | fast CLK fall Q=1 | 3.954 | -0.007 | -0.006 | -0.001 | 0.001 | 0.001 | 0.001 |
| capacitance | fast CLK rise Q=0 | 3.955 | 0.025 | -0.001 | -0.001 | -0.001 | 0.0 | 0.0 |
| capacitance | fast CLK rise Q=1 | 3.955 | 0.026 | -0.001 | -0.0 | -0.007 | -0.007 | -0.007 |
| capacitance | fast D fall CLK=0 | 1.817 | -0.021 | -0.001 | -0.0 | -0.0 | 0.0 | 0.0 |
| capacitance | fast D fall CLK=1 | 1.817 | 0.02 | -0.001 | -0.0 | 0.0 | 0.0 | 0.0 |
| capacitance | fast D rise CLK=0 | 1.817 | -0.004 | -0.0 | -0.0 | -0.001 | -0.0 | -0.0 |
| capacitance | fast D rise CLK=1 | 1.817 | 0.029 | 0.0 | -0.0 | -0.001 | -0.001 | -0.0 |
| capacitance | fast RESET_B fall Q=0 | 4.074 | -0.002 | -0.0 | -0.0 | 0.002 | 0.002 | 0.001 |
| capacitance | fast RESET_B fall Q=1 | 4.894 | -0.025 | -0.004 | -0.001 | 0.005 | 0.005 | 0.005 |
| capacitance | fast RESET_B rise Q=0 | 4.072 | -0.055 | -0.007 | -0.002 | 0.002 | 0.002 | 0.002 |
| capacitance | fast RESET_B rise Q=1 | 4.713 | -0.08 | -0.008 | -0.002 | 0.001 | 0.002 | 0.002 |
| capacitance | slow CLK fall Q=0 | 3.472 | -0.039 | -0.005 | -0.001 | -0.038 | -0.017 | -0.007 |
| capacitance | slow CLK fall Q=1 | 3.473 | -0.012 | 0.0 | 0.0 | -0.013 | -0.006 | -0.003 |
| capacitance | slow CLK rise Q=0 | 3.472 | -0.046 | -0.006 | -0.001 | -0.042 | -0.019 | -0.008 |
| capacitance | slow CLK rise Q=1 | 3.473 | -0.013 | -0.001 | 0.0 | -0.011 | -0.003 | 0.0 |
| capacitance | slow D fall CLK=0 | 1.591 | -0.011 | -0.002 | -0.0 | -0.016 | -0.007 | -0.003 |
| capacitance | slow D fall CLK=1 | 1.591 | -0.017 | -0.002 | -0.0 | -0.016 | -0.007 | -0.003 |
| capacitance | slow D rise CLK=0 | 1.59 | -0.013 | -0.002 | -0.001 | -0.018 | -0.008 | -0.003 |
| capacitance | slow D rise CLK=1 | 1.591 | -0.014 | -0.002 | -0.001 | -0.016 | -0.007 | -0.003 |
| capacitance | slow RESET_B fall Q=0 | 3.409 | -0.037 | -0.006 | -0.001 | -0.061 | -0.027 | -0.012 |
| capacitance | slow RESET_B fall Q=1 | 4.197 | -0.002 | -0.0 | 0.0 | -0.021 | -0.01 | -0.005 |
| capacitance | slow RESET_B rise Q=0 | 3.408 | -0.034 | -0.008 | -0.002 | -0.056 | -0.026 | -0.011 |
| capacitance | slow RESET_B rise Q=1 | 4.02 | 0.009 | -0.0 | -0.0 | -0.019 | -0.009 | -0.004 |
| capacitance | typ CLK fall Q=0 | 3.749 | -0.004 | 0.0 | 0.0 | -0.014 | -0.006 | -0.003 |
| capacitance | typ CLK fall Q=1 | 3.749 | -0.005 | -0.0 | 0.0 | -0.014 | -0.006 | -0.003 |
| capacitance | typ CLK rise Q=0 | 3.749 | 0.006 | 0.001 | 0.001 | -0.016 | -0.007 | -0.003 |
| capacitance | typ CLK rise Q=1 | 3.749 | -0.007 | 0.0 | -0.0 | -0.018 | -0.009 | -0.005 |
| capacitance | typ D fall CLK=0 | 1.72 | -0.01 | -0.001 | -0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D fall CLK=1 | 1.721 | 0.002 | 0.001 | 0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D rise CLK=0 | 1.72 | -0.003 | -0.001 | 0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D rise CLK=1 | 1.72 | -0.0 | 0.001 | 0.0 | -0.005 | -0.001 | -0.0 |
| capacitance | typ RESET_B fall Q=0 | 3.8 | 0.011 | -0.0 | 0.001 | -0.017 | -0.007 | -0.002 |
| capacitance | typ RESET_B fall Q=1 | 4.604 | -0.005 | -0.001 | 0.0 | -0.02 | -0.009 | -0.004 |
| capacitance | typ RESET_B rise Q=0 | 3.799 | -0.01 | 0.0 | -0.0 | -0.02 | -0.009 | -0.004 |
| capacitance | typ RESET_B rise Q=1 | 4.426 | -0.014 | 0.0 | -0.0 | -0.02 | -0.009 | -0.004 |
| setup | fast D fall pass-fail 0.0186/0.0186 | 59.188 | -1.031 | 0.0 | 0.0 | -0.063 | -0.031 | 0.0 |
| setup | fast D fall pass-fail 0.39168/0.39168 | 97.201 | 1.594 | 0.062 | 0.0 | 0.312 | 0.062 | 0.0 |
| setup | fast D fall pass-fail 2.5074/2.5074 | 214.287 | 0.625 | 0.0 | -0.031 | 0.125 | 0.0 | 0.0 |
| setup | fast D fall pushout 0.0186/0.0186 | 71.531 | -1.531 | -0.063 | 0.0 | -0.031 | -0.031 | 0.031 |
| setup | fast D fall pushout 0.39168/0.39168 | 108.451 | 0.063 | 0.0 | 0.0 | -0.031 | 0.031 | 0.0 |
| setup | fast D fall pushout 2.5074/2.5074 | 230.287 | -0.094 | -0.094 | -0.094 | -0.094 | -0.031 | -0.031 |
| setup | fast D rise pass-fail 0.0186/0.0186 | 61.309 | 0.0 | 0.031 | 0.0 | 0.062 | 0.031 | 0.0 |
| setup | fast D rise pass-fail 0.39168/0.39168 | 112.927 | -0.031 | 0.0 | 0.0 | -0.063 | 0.031 | 0.0 |
| setup | fast D rise pass-fail 2.5074/2.5074 | 212.762 | -0.094 | -0.031 | -0.031 | -0.031 | -0.031 | -0.031 |
| setup | fast D rise pushout 0.0186/0.0186 | 79.027 | 0.438 | -0.062 | 0.0 | -0.281 | -0.062 | 0.0 |
| setup | fast D rise pushout 0.39168/0.39168 | 124.458 | -0.656 | 0.0 | 0.0 | -0.031 | 0.0 | 0.0 |
| setup | fast D rise pushout 2.5074/2.5074 | 215.45 | -0.406 | -0.031 | -0.031 | -0.062 | -0.031 | -0.031 |
| setup | slow D fall pass-fail 0.0186/0.0186 | 258.242 | 0.562 | 0.0 | 0.0 | 0.281 | 0.25 | 0.219 |
| setup | slow D fall pass-fail 0.39168/0.39168 | 257.938 | 0.312 | 0.031 | 0.062 | 0.188 | 0.094 | 0.094 |
| setup | slow D fall pass-fail 2.5074/2.5074 | 549.11 | 0.281 | 0.0 | 0.0 | 0.094 | 0.094 | 0.0 |
| setup | slow D fall pushout 0.0186/0.0186 | 334.742 | 0.219 | -0.031 | -0.031 | 0.281 | 0.156 | 0.156 |
| setup | slow D fall pushout 0.39168/0.39168 | 329.469 | -0.031 | 0.0 | 0.031 | 0.063 | 0.031 | 0.063 |
| setup | slow D fall pushout 2.5074/2.5074 | 615.797 | 0.094 | 0.094 | 0.0 | 0.094 | 0.094 | 0.0 |
| setup | slow D rise pass-fail 0.0186/0.0186 | 278.601 | 0.969 | 0.125 | 0.063 | 0.438 | 0.125 | 0.031 |
| setup | slow D rise pass-fail 0.39168/0.39168 | 333.725 | 0.344 | 0.031 | 0.0 | 0.094 | 0.031 | 0.0 |
| setup | slow D rise pass-fail 2.5074/2.5074 | 746.371 | 0.094 | 0.063 | 0.0 | 0.094 | 0.094 | 0.031 |
| setup | slow D rise pushout 0.0186/0.0186 | 371.445 | 0.469 | 0.062 | 0.0 | 0.0 | 0.062 | 0.0 |
| setup | slow D rise pushout 0.39168/0.39168 | 395.944 | 0.031 | 0.0 | 0.0 | 0.062 | 0.031 | 0.0 |
| setup | slow D rise pushout 2.5074/2.5074 | 805.778 | 0.0 | 0.094 | 0.094 | 0.094 | 0.094 | 0.062 |
| setup | typ D fall pass-fail 0.0186/0.0186 | 97.933 | -0.687 | 0.031 | 0.0 | 0.25 | 0.063 | 0.031 |
| setup | typ D fall pass-fail 0.39168/0.39168 | 137.944 | 1.0 | 0.062 | 0.031 | 0.219 | 0.062 | 0.031 |
| setup | typ D fall pass-fail 2.5074/2.5074 | 313.172 | 0.5 | 0.0 | 0.0 | 0.094 | 0.0 | 0.0 |
| setup | typ D fall pushout 0.0186/0.0186 | 119.621 | -1.25 | -0.031 | 0.0 | -0.063 | 0.0 | 0.0 |
| setup | typ D fall pushout 0.39168/0.39168 | 156.819 | 0.313 | 0.0 | -0.031 | 0.094 | 0.0 | 0.0 |
| setup | typ D fall pushout 2.5074/2.5074 | 340.36 | -0.188 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| setup | typ D rise pass-fail 0.0186/0.0186 | 92.379 | 0.812 | 0.062 | 0.031 | 0.406 | 0.062 | 0.031 |
| setup | typ D rise pass-fail 0.39168/0.39168 | 157.72 | 0.375 | -0.031 | -0.031 | 0.062 | 0.0 | 0.0 |
| setup | typ D rise pass-fail 2.5074/2.5074 | 312.555 | -0.094 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| setup | typ D rise pushout 0.0186/0.0186 | 119.848 | -0.563 | 0.0 | 0.0 | -0.219 | 0.0 | 0.0 |
| setup | typ D rise pushout 0.39168/0.39168 | 176.502 | 0.437 | 0.0 | 0.0 | 0.031 | 0.031 | 0.0 |
| setup | typ D rise pushout 2.5074/2.5074 | 321.055 | -0.437 | 0.0 | 0.0 | -0.094 | 0.0 | 0.0 |
| hold | fast D fall pass-fail 0.0186/0.0186 | -32.352 | -0.094 | -0.094 | -0.031 | -0.188 | -0.156 | -0.063 |
| hold | fast D fall pass-fail 0.39168/0.39168 | -69.879 | -2.281 | -0.125 | 0.0 | -0.219 | -0.094 | -0.031 |
| hold | fast D fall pass-fail 2.5074/2.5074 | -172.904 | -1.438 | -0.094 | 0.0 | -0.25 | -0.094 | -0.031 |
| hold | fast D fall pushout 0.0186/0.0186 | -13.758 | 0.844 | -0.031 | 0.0 | -0.063 | -0.125 | -0.031 |
| hold | fast D fall pushout 0.39168/0.39168 | -49.942 | -2.281 | -0.125 | 0.0 | -0.469 | -0.125 | -0.031 |
| hold | fast D fall pushout 2.5074/2.5074 | -165.466 | -1.875 | -0.094 | 0.0 | -0.5 | -0.094 | -0.031 |
| hold | fast D rise pass-fail 0.0186/0.0186 | -46.699 | -0.438 | -0.094 | -0.031 | -0.031 | -0.094 | -0.031 |
| hold | fast D rise pass-fail 0.39168/0.39168 | -97.962 | -0.875 | -0.062 | 0.0 | -0.187 | -0.062 | -0.031 |
| hold | fast D rise pass-fail 2.5074/2.5074 | -194.868 | -0.219 | -0.031 | 0.0 | -0.063 | -0.031 | -0.031 |
| hold | fast D rise pushout 0.0186/0.0186 | -31.043 | -1.594 | -0.094 | 0.0 | -0.625 | -0.063 | -0.031 |
| hold | fast D rise pushout 0.39168/0.39168 | -86.056 | -2.094 | -0.125 | -0.031 | -0.438 | -0.156 | -0.031 |
| hold | fast D rise pushout 2.5074/2.5074 | -183.087 | -1.0 | -0.062 | 0.0 | -0.219 | -0.031 | 0.0 |
| hold | slow D fall pass-fail 0.0186/0.0186 | -135.043 | -2.125 | -0.125 | 0.0 | -0.281 | -0.156 | -0.031 |
| hold | slow D fall pass-fail 0.39168/0.39168 | -156.82 | -0.75 | -0.063 | -0.031 | -0.188 | -0.063 | -0.031 |
| hold | slow D fall pass-fail 2.5074/2.5074 | -424.562 | -0.5 | -0.031 | 0.0 | -0.125 | -0.063 | 0.0 |
| hold | slow D fall pushout 0.0186/0.0186 | -36.855 | 2.031 | -0.031 | 0.0 | -0.031 | -0.031 | 0.0 |
| hold | slow D fall pushout 0.39168/0.39168 | -65.789 | -0.531 | -0.063 | -0.031 | -0.156 | -0.094 | -0.031 |
| hold | slow D fall pushout 2.5074/2.5074 | -319.187 | -0.469 | 0.0 | 0.125 | -0.188 | 0.031 | 0.031 |
| hold | slow D rise pass-fail 0.0186/0.0186 | -209.871 | -1.594 | -0.125 | 0.0 | -0.812 | -0.062 | -0.031 |
| hold | slow D rise pass-fail 0.39168/0.39168 | -274.549 | -0.313 | 0.0 | 0.0 | -0.063 | -0.031 | 0.0 |
| hold | slow D rise pass-fail 2.5074/2.5074 | -661.402 | -0.188 | -0.094 | -0.094 | -0.188 | -0.094 | -0.094 |
| hold | slow D rise pushout 0.0186/0.0186 | -82.434 | -1.469 | -0.031 | 0.0 | -2.063 | -0.219 | -0.094 |
| hold | slow D rise pushout 0.39168/0.39168 | -157.362 | -1.656 | -0.031 | 0.062 | -0.438 | -0.156 | -0.031 |
| hold | slow D rise pushout 2.5074/2.5074 | -570.308 | -0.594 | -0.094 | 0.0 | -0.188 | -0.094 | -0.094 |
| hold | typ D fall pass-fail 0.0186/0.0186 | -52.637 | 0.0 | -0.156 | -0.031 | -0.406 | -0.156 | -0.031 |
| hold | typ D fall pass-fail 0.39168/0.39168 | -97.847 | -1.406 | -0.125 | -0.031 | -0.313 | -0.125 | -0.031 |
| hold | typ D fall pass-fail 2.5074/2.5074 | -251.943 | -1.031 | -0.063 | -0.031 | -0.25 | -0.094 | -0.031 |
| hold | typ D fall pushout 0.0186/0.0186 | -21.168 | 1.844 | -0.063 | 0.0 | -0.406 | -0.125 | -0.031 |
| hold | typ D fall pushout 0.39168/0.39168 | -65.066 | -1.156 | -0.094 | -0.031 | -0.25 | -0.125 | -0.031 |
| hold | typ D fall pushout 2.5074/2.5074 | -233.911 | -1.25 | -0.125 | -0.062 | -0.344 | -0.156 | -0.062 |
| hold | typ D rise pass-fail 0.0186/0.0186 | -69.895 | -1.25 | -0.094 | 0.0 | -0.281 | -0.062 | 0.0 |
| hold | typ D rise pass-fail 0.39168/0.39168 | -136.1 | -0.781 | -0.031 | 0.0 | -0.156 | -0.062 | -0.031 |
| hold | typ D rise pass-fail 2.5074/2.5074 | -284.296 | -0.188 | 0.031 | 0.062 | -0.031 | 0.0 | 0.031 |
| hold | typ D rise pushout 0.0186/0.0186 | -42.145 | 2.5 | -0.094 | 0.0 | -0.875 | -0.125 | -0.031 |
| hold | typ D rise pushout 0.39168/0.39168 | -112.881 | -1.844 | -0.094 | 0.0 | -0.344 | -0.094 | -0.031 |
| hold | typ D rise pushout 2.5074/2.5074 | -262.328 | -0.906 | 0.0 | 0.031 | -0.156 | 0.0 | 0.0 |

Times in ps and capacitance in fF; the settings' columns are step errors.
