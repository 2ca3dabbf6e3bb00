| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total supply current at every code that the search picks for a target | at most 150 | 128.24 | nA | ff_res_low temp=85 | 51.569 | 128.24 | met |
| generator bias current I_BIAS at every code that the search picks for a target | at least 10, at most 40 | 12.888 | nA | ss_res_high temp=-20 | 12.888 | 32.005 | met |
| distance from each 10 mV target from 0.5 to 1.2 V to the output at the code that the search picks | at most 3 | 1.0249 | mV | ff_res_low temp=27 | 0.0001 | 1.0249 | met |
| every step of the medium bank at vref, fine string at zero, at every coarse code whose output stays at or below 1.4 V | at least 6, at most 14 | 7.1964 | mV | ff temp=-20 | 7.1964 | 10.7 | met |
| time from the end of a 10 us supply ramp until vref stays within 1% of its final value, at the codes picked for 0.5 V and 1.2 V at tt and 27 C | at most 2 | 0.07354 | ms | ss_res_high temp=27 | 0.02476 | 0.07354 | met |
| sigma over mean of I_BIAS (mirror output A) in 40 mismatch samples | at most 0.03 | 0.020469 | 1 | tt, sigma/mean of 40 samples | 0.020469 | 0.020469 | met |
| sigma over mean of iout (mirror output B) in 40 mismatch samples | at most 0.03 | 0.018055 | 1 | tt, sigma/mean of 40 samples | 0.018055 | 0.018055 | met |
| distance between the Verilog-A model's vref and the extracted block's, at the temperatures where the model was fitted | at most 1 | 0.4947 | mV | tt temp=85 | 0 | 0.4947 | met |
| the same distance at temperatures where the model was not fitted | at most 2 | 0.4674 | mV | tt temp=60 | 0.001 | 0.4674 | met |
| area | at most 30000 | 29255 | um2 | the bounding box of camref | 29255 | 29255 | met (stretch) |
| output change from VDD 1.6 to 2.0 V | no limit | 23.042 | mV/V | tt | 22.052 | 23.451 | measured (stretch) |
| output noise integrated from 0.1 to 10 Hz | no limit | 73.027 | uVrms | tt | 72.471 | 73.512 | measured (stretch) |
| output drift from -20 to 85 C with the code held, printed only | no limit | 790.42 | ppm/C | tt | 715.74 | 839.02 | measured (stretch) |
| operating points a second of the model over those of the extracted block | no limit | 86.346 | 1 | tt | 65.677 | 112.16 | measured (stretch) |
| every step of the medium bank at vref, fine string at zero, at every coarse code whose output stays at or below 1.4 V, from the steps bench | at least 6, at most 14 | 7.1964 | mV | ff temp=-20 | 7.1964 | 10.7 | met |
| fall of vref over a 20 pA DC load drawn from it at VDD 1.8 V, printed only | no limit | 22.903 | MOhm | tt | 19.427 | 26.359 | measured (stretch) |
| DC load drawn from vref that moves it by 1 mV at VDD 1.8 V, from the output resistance, printed only | no limit | 43.663 | pA | tt | 37.938 | 51.475 | measured (stretch) |
