# Step study, first run

This paragraph and the title's second part were added when the next run replaced this one as Step study; the text from here on is as the command wrote it.


Written by `crimp study -kind step -jobs 6 -out build/study/steps.md` at commit 7a23079, on sg13g2_dfrbp_1 with the kit's own SPICE netlist at fast, typ, slow. Every deck kind ran at the smallest, middle and largest index of both of its axes, at the plain1 reference and at each candidate setting. Setup and hold were searched by both criteria to 0.05 ps, so that the search's rounding hides no step error. A setting is acceptable for a kind where every value lies within a quarter of its bound of the reference value and no run is void. The cost is the seconds of all of its runs, measured side by side in one run of the pool.

| kind | setting | transients | seconds | seconds a transient | worst share of a quarter bound | worst item | step error (ps) | within 0.1 ps | void |
|---|---|---|---|---|---|---|---|---|---|
| clock | plain1 | 18 | 100.3 | 5.571 | 0.00 | slow CLK to Q cell_rise 0.0186/0.001 | +0.000 | yes | 0 |
| clock | plain20 | 18 | 15.5 | 0.863 | 1.76 | slow CLK to Q rise_transition 0.0186/0.001 | +0.929 | no | 0 |
| clock | plain5 | 18 | 26.5 | 1.474 | 1.02 | typ CLK to Q rise_transition 0.0186/0.001 | +0.511 | no | 0 |
| clock | plain2 | 18 | 55.2 | 3.067 | 0.20 | fast CLK to Q fall_transition 0.0186/0.001 | +0.099 | yes | 0 |
| clock | fine20 | 18 | 18.7 | 1.036 | 0.84 | slow CLK to Q rise_transition 0.0186/0.001 | +0.446 | no | 0 |
| clock | fine10 | 18 | 28.8 | 1.602 | 0.74 | typ CLK to Q rise_transition 0.0186/0.001 | +0.370 | no | 0 |
| clock | fine5 | 18 | 46.0 | 2.555 | 0.21 | typ CLK to Q fall_transition 0.0186/0.001 | +0.105 | no | 0 |
| reset | plain1 | 18 | 154.7 | 8.593 | 0.00 | slow RESET_B to Q cell_fall 0.0186/0.001 | +0.000 | yes | 0 |
| reset | plain20 | 18 | 18.6 | 1.032 | 2.15 | slow RESET_B to Q fall_transition 0.0186/0.001 | +1.168 | no | 0 |
| reset | plain5 | 18 | 38.8 | 2.155 | 0.75 | fast RESET_B to Q_N rise_transition 0.0186/0.001 | +0.373 | no | 0 |
| reset | plain2 | 18 | 90.6 | 5.032 | 0.26 | fast RESET_B to Q fall_transition 0.0186/0.001 | +0.129 | no | 0 |
| reset | fine20 | 18 | 20.5 | 1.142 | 0.58 | fast RESET_B to Q_N rise_transition 0.0186/0.001 | +0.292 | no | 0 |
| reset | fine10 | 18 | 30.4 | 1.686 | 0.36 | fast RESET_B to Q_N rise_transition 0.0186/0.001 | +0.180 | no | 0 |
| reset | fine5 | 18 | 53.7 | 2.981 | 0.10 | typ RESET_B to Q_N rise_transition 0.0186/0.001 | +0.050 | yes | 0 |
| capacitance | plain1 | 18 | 53.6 | 2.978 | 0.00 | slow CLK rise Q=0 | +0.000 fF | yes | 0 |
| capacitance | plain20 | 18 | 8.5 | 0.471 | 1.35 | fast RESET_B rise Q=1 | -0.080 fF | no | 0 |
| capacitance | plain5 | 18 | 16.0 | 0.887 | 0.18 | slow RESET_B rise Q=0 | -0.008 fF | yes | 0 |
| capacitance | plain2 | 18 | 34.9 | 1.941 | 0.17 | slow D rise CLK=1 | -0.003 fF | yes | 0 |
| capacitance | fine20 | 18 | 8.4 | 0.466 | 1.43 | slow RESET_B fall Q=0 | -0.061 fF | no | 0 |
| capacitance | fine10 | 18 | 12.0 | 0.667 | 0.64 | slow RESET_B fall Q=0 | -0.027 fF | no | 0 |
| capacitance | fine5 | 18 | 16.6 | 0.922 | 0.27 | slow RESET_B fall Q=0 | -0.012 fF | no | 0 |
| setup | plain1 | 343 | 1220.4 | 3.558 | none | - | - | no | 6 |
| setup | plain20 | 400 | 112.5 | 0.281 | none | - | - | no | 1 |
| setup | plain5 | 385 | 312.5 | 0.812 | none | - | - | no | 2 |
| setup | plain2 | 296 | 429.1 | 1.450 | none | - | - | no | 6 |
| setup | fine20 | 402 | 161.0 | 0.400 | none | - | - | no | 1 |
| setup | fine10 | 402 | 280.0 | 0.696 | none | - | - | no | 1 |
| setup | fine5 | 402 | 474.9 | 1.181 | none | - | - | no | 1 |
| hold | plain1 | 360 | 1426.2 | 3.962 | none | - | - | no | 4 |
| hold | plain20 | 408 | 120.6 | 0.296 | none | - | - | no | 1 |
| hold | plain5 | 372 | 317.1 | 0.852 | none | - | - | no | 3 |
| hold | plain2 | 282 | 481.9 | 1.709 | none | - | - | no | 7 |
| hold | fine20 | 422 | 158.9 | 0.377 | none | - | - | no | 1 |
| hold | fine10 | 422 | 279.9 | 0.663 | none | - | - | no | 1 |
| hold | fine5 | 420 | 499.1 | 1.188 | none | - | - | no | 1 |

| kind | characterisation | verify and second simulations |
|---|---|---|
| clock | fine20 | plain2 |
| reset | fine20 | fine5 |
| capacitance | fine10 | plain5 |
| setup | none acceptable | plain1 |
| hold | none acceptable | plain1 |

Every value of each kind, against the reference:

| kind | corner, item and point | reference | plain20 | plain5 | plain2 | fine20 | fine10 | fine5 |
|---|---|---|---|---|---|---|---|---|
| clock | fast CLK to Q cell_fall 0.0186/0.001 | 109.555 | 0.02 | 0.016 | 0.012 | 0.003 | -0.012 | -0.0 |
| clock | fast CLK to Q cell_fall 0.3294/0.0234 | 220.202 | -0.016 | 0.095 | 0.019 | 0.048 | 0.029 | -0.012 |
| clock | fast CLK to Q cell_fall 2.5074/0.3 | 771.894 | -0.018 | 0.059 | 0.011 | -0.022 | -0.019 | -0.022 |
| clock | fast CLK to Q cell_rise 0.0186/0.001 | 119.996 | 0.014 | 0.029 | 0.0 | 0.036 | 0.002 | -0.014 |
| clock | fast CLK to Q cell_rise 0.3294/0.0234 | 238.937 | -0.072 | 0.095 | 0.015 | 0.119 | 0.021 | -0.014 |
| clock | fast CLK to Q cell_rise 2.5074/0.3 | 901.45 | -0.012 | 0.014 | 0.005 | -0.062 | -0.035 | -0.019 |
| clock | fast CLK to Q fall_transition 0.0186/0.001 | 10.382 | 0.185 | 0.147 | 0.099 | 0.085 | 0.022 | 0.011 |
| clock | fast CLK to Q fall_transition 0.3294/0.0234 | 53.317 | 0.889 | 0.057 | 0.013 | 0.072 | 0.068 | 0.014 |
| clock | fast CLK to Q fall_transition 2.5074/0.3 | 615.108 | 0.134 | 0.003 | 0.001 | 0.036 | 0.016 | 0.009 |
| clock | fast CLK to Q rise_transition 0.0186/0.001 | 12.558 | 0.331 | 0.285 | 0.069 | 0.247 | 0.16 | 0.056 |
| clock | fast CLK to Q rise_transition 0.3294/0.0234 | 65.867 | 0.084 | 0.028 | 0.006 | 0.05 | 0.021 | 0.009 |
| clock | fast CLK to Q rise_transition 2.5074/0.3 | 773.692 | 0.057 | -0.008 | 0.001 | 0.063 | 0.024 | 0.011 |
| clock | fast CLK to Q_N cell_fall 0.0186/0.001 | 91.135 | 0.025 | 0.009 | -0.008 | -0.022 | -0.022 | -0.015 |
| clock | fast CLK to Q_N cell_fall 0.3294/0.0234 | 226.732 | -0.13 | 0.048 | 0.006 | -0.012 | -0.007 | -0.014 |
| clock | fast CLK to Q_N cell_fall 2.5074/0.3 | 819.101 | -0.01 | 0.009 | 0.002 | -0.036 | -0.026 | -0.015 |
| clock | fast CLK to Q_N cell_rise 0.0186/0.001 | 83.97 | 0.044 | 0.026 | 0.005 | 0.055 | -0.005 | -0.005 |
| clock | fast CLK to Q_N cell_rise 0.3294/0.0234 | 212.461 | -0.068 | 0.069 | 0.014 | 0.005 | 0.012 | -0.012 |
| clock | fast CLK to Q_N cell_rise 2.5074/0.3 | 844.23 | -0.027 | 0.028 | 0.005 | -0.022 | -0.031 | -0.019 |
| clock | fast CLK to Q_N fall_transition 0.0186/0.001 | 20.653 | 0.413 | 0.207 | 0.038 | 0.393 | 0.21 | 0.011 |
| clock | fast CLK to Q_N fall_transition 0.3294/0.0234 | 68.757 | 0.404 | 0.085 | 0.013 | 0.299 | 0.074 | 0.01 |
| clock | fast CLK to Q_N fall_transition 2.5074/0.3 | 617.428 | 0.131 | 0.006 | 0.001 | 0.047 | 0.018 | 0.008 |
| clock | fast CLK to Q_N rise_transition 0.0186/0.001 | 17.157 | 0.327 | 0.343 | 0.05 | 0.266 | 0.163 | 0.073 |
| clock | fast CLK to Q_N rise_transition 0.3294/0.0234 | 72.775 | 0.971 | 0.046 | 0.009 | 0.137 | 0.06 | 0.015 |
| clock | fast CLK to Q_N rise_transition 2.5074/0.3 | 774.713 | 0.102 | 0.006 | 0.001 | 0.044 | 0.021 | 0.011 |
| clock | slow CLK to Q cell_fall 0.0186/0.001 | 412.834 | 0.011 | -0.143 | -0.02 | -0.025 | -0.068 | -0.022 |
| clock | slow CLK to Q cell_fall 0.3294/0.0234 | 706.658 | 0.24 | 0.035 | 0.003 | 0.0 | -0.014 | -0.015 |
| clock | slow CLK to Q cell_fall 2.5074/0.3 | 2854.078 | 0.358 | 0.035 | 0.003 | -0.032 | -0.033 | -0.025 |
| clock | slow CLK to Q cell_rise 0.0186/0.001 | 453.488 | -0.068 | -0.167 | -0.034 | -0.118 | -0.083 | -0.036 |
| clock | slow CLK to Q cell_rise 0.3294/0.0234 | 764.009 | 0.056 | 0.027 | 0.003 | -0.027 | -0.024 | -0.014 |
| clock | slow CLK to Q cell_rise 2.5074/0.3 | 3186.845 | 0.165 | 0.021 | -0.012 | -0.055 | -0.043 | -0.029 |
| clock | slow CLK to Q fall_transition 0.0186/0.001 | 36.985 | 0.486 | 0.167 | 0.022 | 0.326 | 0.138 | 0.027 |
| clock | slow CLK to Q fall_transition 0.3294/0.0234 | 201.595 | 0.371 | 0.014 | 0.001 | 0.06 | 0.014 | 0.008 |
| clock | slow CLK to Q fall_transition 2.5074/0.3 | 2325.989 | -0.069 | -0.005 | 0.0 | 0.02 | 0.012 | 0.006 |
| clock | slow CLK to Q rise_transition 0.0186/0.001 | 42.206 | 0.929 | 0.169 | 0.021 | 0.446 | 0.09 | 0.016 |
| clock | slow CLK to Q rise_transition 0.3294/0.0234 | 237.61 | 0.369 | 0.018 | 0.005 | 0.084 | 0.022 | 0.011 |
| clock | slow CLK to Q rise_transition 2.5074/0.3 | 2786.044 | -0.075 | -0.007 | -0.002 | 0.02 | 0.013 | 0.007 |
| clock | slow CLK to Q_N cell_fall 0.0186/0.001 | 341.185 | -0.12 | -0.169 | -0.029 | -0.115 | -0.083 | -0.032 |
| clock | slow CLK to Q_N cell_fall 0.3294/0.0234 | 713.048 | -0.092 | 0.006 | -0.001 | -0.051 | -0.026 | -0.013 |
| clock | slow CLK to Q_N cell_fall 2.5074/0.3 | 2909.237 | 0.108 | 0.012 | 0.006 | -0.048 | -0.029 | -0.016 |
| clock | slow CLK to Q_N cell_rise 0.0186/0.001 | 314.791 | 0.026 | -0.162 | -0.022 | -0.052 | -0.064 | -0.02 |
| clock | slow CLK to Q_N cell_rise 0.3294/0.0234 | 668.153 | 0.074 | 0.027 | 0.002 | -0.014 | -0.011 | -0.011 |
| clock | slow CLK to Q_N cell_rise 2.5074/0.3 | 3061.616 | 0.231 | 0.018 | -0.002 | -0.046 | -0.03 | -0.022 |
| clock | slow CLK to Q_N fall_transition 0.0186/0.001 | 77.375 | 0.743 | 0.067 | 0.009 | 0.199 | 0.064 | 0.018 |
| clock | slow CLK to Q_N fall_transition 0.3294/0.0234 | 250.636 | 0.273 | 0.04 | 0.005 | 0.072 | 0.033 | 0.015 |
| clock | slow CLK to Q_N fall_transition 2.5074/0.3 | 2335.196 | 0.011 | -0.001 | -0.001 | 0.024 | 0.012 | 0.006 |
| clock | slow CLK to Q_N rise_transition 0.0186/0.001 | 61.132 | 1.046 | 0.139 | 0.017 | 0.193 | 0.061 | 0.021 |
| clock | slow CLK to Q_N rise_transition 0.3294/0.0234 | 258.984 | 0.332 | 0.037 | 0.005 | 0.076 | 0.037 | 0.014 |
| clock | slow CLK to Q_N rise_transition 2.5074/0.3 | 2790.588 | -0.001 | -0.002 | -0.002 | 0.033 | 0.015 | 0.008 |
| clock | typ CLK to Q cell_fall 0.0186/0.001 | 160.26 | 0.024 | 0.055 | -0.001 | 0.035 | -0.034 | -0.014 |
| clock | typ CLK to Q cell_fall 0.3294/0.0234 | 313.608 | 0.042 | 0.111 | 0.012 | 0.019 | 0.02 | -0.014 |
| clock | typ CLK to Q cell_fall 2.5074/0.3 | 1132.162 | -0.024 | 0.056 | 0.006 | -0.023 | -0.03 | -0.025 |
| clock | typ CLK to Q cell_rise 0.0186/0.001 | 181.142 | 0.013 | -0.037 | -0.009 | 0.021 | -0.035 | -0.023 |
| clock | typ CLK to Q cell_rise 0.3294/0.0234 | 346.993 | -0.037 | 0.045 | 0.008 | -0.013 | -0.004 | -0.016 |
| clock | typ CLK to Q cell_rise 2.5074/0.3 | 1357.667 | -0.01 | 0.027 | 0.007 | -0.023 | -0.022 | -0.018 |
| clock | typ CLK to Q fall_transition 0.0186/0.001 | 14.941 | 0.246 | 0.287 | 0.065 | 0.281 | 0.208 | 0.105 |
| clock | typ CLK to Q fall_transition 0.3294/0.0234 | 77.979 | 0.697 | 0.053 | 0.003 | 0.076 | 0.021 | 0.007 |
| clock | typ CLK to Q fall_transition 2.5074/0.3 | 897.955 | 0.013 | -0.015 | 0.0 | 0.039 | 0.013 | 0.006 |
| clock | typ CLK to Q rise_transition 0.0186/0.001 | 18.532 | 0.419 | 0.511 | 0.078 | 0.421 | 0.37 | 0.051 |
| clock | typ CLK to Q rise_transition 0.3294/0.0234 | 102.44 | 0.509 | 0.052 | 0.002 | 0.063 | 0.027 | 0.013 |
| clock | typ CLK to Q rise_transition 2.5074/0.3 | 1206.991 | -0.038 | -0.012 | -0.002 | 0.048 | 0.02 | 0.009 |
| clock | typ CLK to Q_N cell_fall 0.0186/0.001 | 136.518 | -0.033 | -0.07 | -0.014 | -0.075 | -0.032 | -0.019 |
| clock | typ CLK to Q_N cell_fall 0.3294/0.0234 | 326.022 | -0.142 | 0.032 | 0.004 | -0.006 | -0.019 | -0.016 |
| clock | typ CLK to Q_N cell_fall 2.5074/0.3 | 1191.611 | 0.011 | 0.012 | 0.003 | -0.039 | -0.027 | -0.014 |
| clock | typ CLK to Q_N cell_rise 0.0186/0.001 | 122.662 | 0.09 | 0.005 | -0.006 | 0.036 | -0.023 | -0.014 |
| clock | typ CLK to Q_N cell_rise 0.3294/0.0234 | 302.927 | -0.02 | 0.077 | 0.011 | 0.015 | 0.014 | -0.011 |
| clock | typ CLK to Q_N cell_rise 2.5074/0.3 | 1278.398 | -0.006 | 0.029 | 0.003 | -0.03 | -0.026 | -0.022 |
| clock | typ CLK to Q_N fall_transition 0.0186/0.001 | 31.407 | 0.419 | 0.186 | 0.019 | 0.283 | 0.181 | 0.019 |
| clock | typ CLK to Q_N fall_transition 0.3294/0.0234 | 101.34 | 0.427 | 0.053 | 0.012 | 0.114 | 0.053 | 0.021 |
| clock | typ CLK to Q_N fall_transition 2.5074/0.3 | 901.494 | 0.005 | 0.004 | -0.0 | 0.038 | 0.014 | 0.007 |
| clock | typ CLK to Q_N rise_transition 0.0186/0.001 | 24.66 | 0.512 | 0.135 | 0.044 | 0.27 | 0.14 | 0.019 |
| clock | typ CLK to Q_N rise_transition 0.3294/0.0234 | 110.521 | 0.805 | 0.078 | 0.01 | 0.141 | 0.062 | 0.015 |
| clock | typ CLK to Q_N rise_transition 2.5074/0.3 | 1208.454 | -0.141 | 0.003 | 0.0 | 0.043 | 0.021 | 0.01 |
| reset | fast RESET_B to Q cell_fall 0.0186/0.001 | 160.564 | -0.028 | -0.11 | -0.013 | -0.026 | -0.047 | -0.019 |
| reset | fast RESET_B to Q cell_fall 0.3294/0.0234 | 293.263 | 0.055 | 0.097 | 0.013 | 0.042 | -0.001 | -0.01 |
| reset | fast RESET_B to Q cell_fall 2.5074/0.3 | 957.377 | -0.338 | 0.015 | 0.003 | -0.117 | -0.051 | -0.032 |
| reset | fast RESET_B to Q fall_transition 0.0186/0.001 | 12.121 | 0.242 | 0.257 | 0.129 | 0.15 | 0.129 | 0.044 |
| reset | fast RESET_B to Q fall_transition 0.3294/0.0234 | 53.859 | 0.914 | 0.124 | 0.023 | 0.096 | 0.058 | 0.014 |
| reset | fast RESET_B to Q fall_transition 2.5074/0.3 | 615.112 | 0.135 | 0.004 | 0.0 | 0.058 | 0.021 | 0.008 |
| reset | fast RESET_B to Q_N cell_rise 0.0186/0.001 | 128.969 | -0.037 | -0.035 | -0.007 | 0.025 | -0.009 | -0.012 |
| reset | fast RESET_B to Q_N cell_rise 0.3294/0.0234 | 284.344 | -0.052 | 0.041 | 0.008 | -0.021 | -0.01 | -0.012 |
| reset | fast RESET_B to Q_N cell_rise 2.5074/0.3 | 1028.852 | -0.329 | -0.022 | -0.001 | -0.134 | -0.064 | -0.026 |
| reset | fast RESET_B to Q_N rise_transition 0.0186/0.001 | 24.128 | 0.304 | 0.373 | 0.063 | 0.292 | 0.18 | 0.027 |
| reset | fast RESET_B to Q_N rise_transition 0.3294/0.0234 | 80.349 | 1.062 | 0.042 | 0.016 | 0.122 | 0.09 | 0.015 |
| reset | fast RESET_B to Q_N rise_transition 2.5074/0.3 | 776.482 | 0.068 | 0.001 | 0.001 | 0.042 | 0.021 | 0.01 |
| reset | slow RESET_B to Q cell_fall 0.0186/0.001 | 637.021 | -0.028 | -0.213 | -0.022 | -0.155 | -0.111 | -0.012 |
| reset | slow RESET_B to Q cell_fall 0.3294/0.0234 | 934.996 | 0.244 | 0.016 | 0.01 | -0.038 | -0.032 | -0.016 |
| reset | slow RESET_B to Q cell_fall 2.5074/0.3 | 3295.794 | 0.221 | 0.007 | -0.003 | -0.081 | -0.048 | -0.028 |
| reset | slow RESET_B to Q fall_transition 0.0186/0.001 | 43.44 | 1.168 | 0.128 | 0.025 | 0.255 | 0.063 | 0.026 |
| reset | slow RESET_B to Q fall_transition 0.3294/0.0234 | 203.388 | 0.15 | 0.019 | 0.002 | 0.069 | 0.029 | 0.011 |
| reset | slow RESET_B to Q fall_transition 2.5074/0.3 | 2325.994 | -0.059 | -0.004 | -0.001 | 0.017 | 0.01 | 0.006 |
| reset | slow RESET_B to Q_N cell_rise 0.0186/0.001 | 509.544 | -0.194 | -0.202 | -0.024 | -0.115 | -0.104 | -0.005 |
| reset | slow RESET_B to Q_N cell_rise 0.3294/0.0234 | 905.585 | 0.007 | 0.009 | 0.006 | -0.037 | -0.024 | -0.013 |
| reset | slow RESET_B to Q_N cell_rise 2.5074/0.3 | 3498.39 | 0.041 | -0.008 | -0.005 | -0.079 | -0.043 | -0.022 |
| reset | slow RESET_B to Q_N rise_transition 0.0186/0.001 | 93.473 | 0.657 | 0.092 | 0.01 | 0.158 | 0.056 | 0.01 |
| reset | slow RESET_B to Q_N rise_transition 0.3294/0.0234 | 286.612 | 0.342 | 0.038 | 0.004 | 0.072 | 0.038 | 0.015 |
| reset | slow RESET_B to Q_N rise_transition 2.5074/0.3 | 2799.181 | 0.019 | 0.001 | -0.001 | 0.033 | 0.016 | 0.008 |
| reset | typ RESET_B to Q cell_fall 0.0186/0.001 | 238.691 | -0.059 | -0.068 | -0.016 | -0.06 | -0.05 | -0.026 |
| reset | typ RESET_B to Q cell_fall 0.3294/0.0234 | 412.045 | 0.11 | 0.078 | 0.009 | 0.028 | 0.002 | -0.012 |
| reset | typ RESET_B to Q cell_fall 2.5074/0.3 | 1403.894 | -0.258 | 0.019 | -0.007 | -0.088 | -0.051 | -0.038 |
| reset | typ RESET_B to Q fall_transition 0.0186/0.001 | 17.401 | 0.358 | 0.282 | 0.038 | 0.215 | 0.158 | 0.02 |
| reset | typ RESET_B to Q fall_transition 0.3294/0.0234 | 78.749 | 0.733 | 0.03 | 0.003 | 0.235 | 0.078 | 0.013 |
| reset | typ RESET_B to Q fall_transition 2.5074/0.3 | 897.957 | 0.034 | 0.001 | 0.001 | 0.034 | 0.017 | 0.007 |
| reset | typ RESET_B to Q_N cell_rise 0.0186/0.001 | 192.02 | 0.047 | -0.09 | -0.015 | -0.039 | -0.066 | -0.022 |
| reset | typ RESET_B to Q_N cell_rise 0.3294/0.0234 | 399.813 | -0.006 | 0.042 | 0.006 | 0.031 | -0.013 | -0.01 |
| reset | typ RESET_B to Q_N cell_rise 2.5074/0.3 | 1548.596 | -0.359 | -0.014 | -0.009 | -0.133 | -0.058 | -0.032 |
| reset | typ RESET_B to Q_N rise_transition 0.0186/0.001 | 35.49 | 0.604 | 0.14 | 0.03 | 0.209 | 0.123 | 0.05 |
| reset | typ RESET_B to Q_N rise_transition 0.3294/0.0234 | 120.461 | 0.512 | 0.038 | 0.006 | 0.163 | 0.034 | 0.018 |
| reset | typ RESET_B to Q_N rise_transition 2.5074/0.3 | 1210.826 | 0.029 | 0.003 | 0.0 | 0.035 | 0.019 | 0.009 |
| capacitance | fast CLK fall Q=0 | 3.954 | -0.006 | -0.005 | -0.001 | 0.001 | 0.001 | 0.001 |
| capacitance | fast CLK fall Q=1 | 3.954 | -0.007 | -0.005 | -0.001 | 0.001 | 0.001 | 0.001 |
| capacitance | fast CLK rise Q=0 | 3.955 | 0.026 | -0.0 | -0.0 | -0.001 | 0.0 | 0.0 |
| capacitance | fast CLK rise Q=1 | 3.955 | 0.029 | -0.001 | -0.0 | -0.007 | -0.007 | -0.007 |
| capacitance | fast D fall CLK=0 | 1.817 | -0.021 | -0.001 | -0.0 | -0.0 | 0.0 | 0.0 |
| capacitance | fast D fall CLK=1 | 1.817 | 0.02 | -0.001 | -0.0 | 0.0 | 0.0 | 0.0 |
| capacitance | fast D rise CLK=0 | 1.817 | -0.004 | -0.0 | -0.0 | -0.0 | 0.0 | 0.0 |
| capacitance | fast D rise CLK=1 | 1.817 | 0.029 | 0.0 | -0.0 | -0.001 | -0.001 | -0.0 |
| capacitance | fast RESET_B fall Q=0 | 4.074 | -0.002 | -0.0 | 0.0 | 0.002 | 0.002 | 0.002 |
| capacitance | fast RESET_B fall Q=1 | 4.894 | -0.024 | -0.004 | 0.001 | 0.005 | 0.005 | 0.005 |
| capacitance | fast RESET_B rise Q=0 | 4.072 | -0.055 | -0.006 | 0.001 | 0.002 | 0.002 | 0.002 |
| capacitance | fast RESET_B rise Q=1 | 4.713 | -0.08 | -0.007 | -0.002 | 0.001 | 0.002 | 0.002 |
| capacitance | slow CLK fall Q=0 | 3.472 | -0.039 | -0.005 | -0.001 | -0.038 | -0.017 | -0.007 |
| capacitance | slow CLK fall Q=1 | 3.473 | -0.012 | 0.0 | 0.0 | -0.013 | -0.006 | -0.003 |
| capacitance | slow CLK rise Q=0 | 3.472 | -0.046 | -0.006 | -0.001 | -0.042 | -0.019 | -0.008 |
| capacitance | slow CLK rise Q=1 | 3.473 | -0.018 | -0.001 | -0.002 | -0.011 | -0.003 | 0.0 |
| capacitance | slow D fall CLK=0 | 1.591 | -0.011 | -0.002 | -0.0 | -0.016 | -0.007 | -0.003 |
| capacitance | slow D fall CLK=1 | 1.591 | -0.018 | -0.002 | -0.0 | -0.016 | -0.007 | -0.003 |
| capacitance | slow D rise CLK=0 | 1.59 | -0.013 | -0.002 | -0.001 | -0.018 | -0.008 | -0.003 |
| capacitance | slow D rise CLK=1 | 1.591 | -0.013 | -0.002 | -0.003 | -0.016 | -0.007 | -0.003 |
| capacitance | slow RESET_B fall Q=0 | 3.409 | -0.037 | -0.006 | -0.001 | -0.061 | -0.027 | -0.012 |
| capacitance | slow RESET_B fall Q=1 | 4.197 | -0.007 | -0.0 | -0.002 | -0.021 | -0.01 | -0.005 |
| capacitance | slow RESET_B rise Q=0 | 3.408 | -0.034 | -0.008 | -0.002 | -0.056 | -0.026 | -0.011 |
| capacitance | slow RESET_B rise Q=1 | 4.02 | 0.009 | -0.0 | -0.0 | -0.019 | -0.009 | -0.004 |
| capacitance | typ CLK fall Q=0 | 3.749 | -0.004 | 0.0 | 0.0 | -0.014 | -0.006 | -0.003 |
| capacitance | typ CLK fall Q=1 | 3.749 | -0.005 | -0.0 | 0.0 | -0.014 | -0.006 | -0.003 |
| capacitance | typ CLK rise Q=0 | 3.749 | -0.007 | 0.001 | -0.0 | -0.016 | -0.007 | -0.003 |
| capacitance | typ CLK rise Q=1 | 3.749 | -0.007 | 0.0 | -0.002 | -0.018 | -0.009 | -0.005 |
| capacitance | typ D fall CLK=0 | 1.72 | -0.01 | -0.001 | -0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D fall CLK=1 | 1.721 | 0.002 | 0.001 | 0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D rise CLK=0 | 1.72 | -0.008 | -0.001 | -0.0 | -0.006 | -0.003 | -0.001 |
| capacitance | typ D rise CLK=1 | 1.72 | -0.001 | 0.001 | -0.0 | -0.005 | -0.001 | -0.0 |
| capacitance | typ RESET_B fall Q=0 | 3.8 | -0.004 | 0.0 | 0.0 | -0.017 | -0.007 | -0.002 |
| capacitance | typ RESET_B fall Q=1 | 4.604 | -0.005 | -0.001 | 0.0 | -0.02 | -0.009 | -0.004 |
| capacitance | typ RESET_B rise Q=0 | 3.799 | -0.01 | 0.0 | -0.0 | -0.02 | -0.009 | -0.004 |
| capacitance | typ RESET_B rise Q=1 | 4.426 | -0.015 | 0.0 | -0.0 | -0.02 | -0.009 | -0.004 |

Times in ps and capacitance in fF; the settings' columns are step errors.

Void runs and failed searches:

- hold plain1: hold D fall at 0.0186/0.0186 plain1: void run hold D fall at 0.0186/0.0186 plain1 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.4835e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- hold plain1: hold D rise at 2.5074/2.5074 plain1: void run hold_rising D rise 2.5074/2.5074 offset -0.66146 plain1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.14593e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 1.146e-08 s before its stop time 1.9e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain1: hold D rise at 0.0186/0.0186 plain1: void run hold D rise at 0.0186/0.0186 plain1 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 8.94e-09, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain1: setup D fall at 0.0186/0.0186 plain1: void run setup_rising D fall 0.0186/0.0186 offset 0.33484 plain1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.775e-09, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain1: setup D rise at 0.39168/0.39168 plain1: void run setup D rise at 0.39168/0.39168 plain1 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.4648e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain1: setup D rise at 2.5074/2.5074 plain1: void run setup_rising D rise 2.5074/2.5074 offset 0.74646 plain1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.5424e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain1: setup D rise at 2.5074/2.5074 plain1: void run setup_rising D rise 2.5074/2.5074 offset 0.31249 plain1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2111e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain1: setup D fall at 2.5074/2.5074 plain1: void run setup_rising D fall 2.5074/2.5074 offset 0.23026 plain1: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2511e-08, timestep = 1.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain5: setup D fall at 2.5074/2.5074 plain5: void run setup_rising D fall 2.5074/2.5074 offset 0.61580 plain5: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.8355e-08, timestep = 6.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- setup plain2: setup D rise at 2.5074/2.5074 plain2: void run setup D rise at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.53933e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.539e-08 s before its stop time 2.875e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- setup plain2: setup D fall at 2.5074/2.5074 plain2: void run setup D fall at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.8452e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.845e-08 s before its stop time 3.181e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- setup plain2: setup D rise at 2.5074/2.5074 plain2: void run setup D rise at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.0996e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.1e-08 s before its stop time 2.284e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- setup plain2: setup D fall at 2.5074/2.5074 plain2: void run setup D fall at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.8357e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 1.836e-08 s before its stop time 2.438e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- setup plain2: setup D rise at 2.5074/2.5074 plain2: void run setup D rise at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.99378e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 1.994e-08 s before its stop time 2.141e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D fall at 2.5074/2.5074 plain2: void run hold D fall at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.59935e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.599e-08 s before its stop time 2.935e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D rise at 2.5074/2.5074 plain2: void run hold D rise at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.90522e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.905e-08 s before its stop time 3.241e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D rise at 0.0186/0.0186 plain2: void run hold D rise at 0.0186/0.0186 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 7.0685e-09, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 7.068e-09 s before its stop time 8.94e-09 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D rise at 2.5074/2.5074 plain2: void run hold D rise at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.16175e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.162e-08 s before its stop time 2.346e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D fall at 2.5074/2.5074 plain2: void run hold D fall at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.00775e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 2.008e-08 s before its stop time 2.192e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain2: hold D fall at 2.5074/2.5074 plain2: void run hold D fall at 2.5074/2.5074 plain2 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.86539e-08, timestep = 2.5e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted; transient ended at 1.865e-08 s before its stop time 2.013e-08 s; no value of q_end_1 printed; no value of q_end_2 printed
- hold plain5: hold D rise at 2.5074/2.5074 plain5: void run hold D rise at 2.5074/2.5074 plain5 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.346e-08, timestep = 6.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
- hold plain5: hold D fall at 2.5074/2.5074 plain5: void run hold D fall at 2.5074/2.5074 plain5 reference: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.192e-08, timestep = 6.25e-24: trouble with node "vvss#branch"; ngspice: tran simulation(s) aborted
