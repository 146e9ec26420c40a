# gmc_integrator datasheet, a short case

Figures of the last sign-off run at tt and ss_hot, rounded to six digits as CACE writes them.

| row | where | value | unit |
|---|---|---|---|
| dc_gain | tt | 47.2376 | dB |
| dc_gain | ss_hot | 47.14 | dB |
| gout_positive | tt vc=1.4 | 24.0365 | nS |
| gout_positive | ss_hot vc=1.4 | 18.3322 | nS |
| gm_tune_up | tt | 41.2793 | % |
| gm_tune_up | ss_hot | 41.6033 | % |
| gm_tune_down | tt | 45.533 | % |
| gm_tune_down | ss_hot | 45.5675 | % |
| thd | tt | 0.0803847 | % |
| supply_current | tt | 187.381 | uA |
| supply_current | ss_hot | 166.603 | uA |
| area | the bounding box of gmc_integrator | 14515.5 | um2 |
| input_noise | tt | 78.8484 | nV/rtHz |
| input_noise | ss_hot | 101.239 | nV/rtHz |
| dc_gain_vc_range | tt vc=1.4 | 46.9976 | dB |
| thd_vc_range | tt vc=2.2 | 0.0947942 | % |
| output_common_mode | tt vc=1.8 | 1.85713 | V |
| output_common_mode | ss_hot vc=1.8 | 1.88813 | V |
| startup | tt | 9.8928 | us |
| startup | ss_hot | 9.9128 | us |
| gout_positive_self_cm | tt vc=2.2 | 81.4753 | nS |
| thd_self_cm | tt | 0.03278 | % |
| offset_sigma | tt, sigma of 40 samples | 1.34095 | mV |
| gm | tt vc=1.4 | 10.7574 | uS |
| gm | tt vc=1.8 | 19.7504 | uS |
| gm | tt vc=2.2 | 27.9032 | uS |
| gm | ss_hot vc=1.4 | 7.98832 | uS |
| gm | ss_hot vc=1.8 | 14.6757 | uS |
| gm | ss_hot vc=2.2 | 20.7812 | uS |

## Mismatch samples

| row | where | value | unit |
|---|---|---|---|
| gout_positive_mismatch | tt sample 1 | 33.4791 | nS |
| gout_positive_mismatch | tt sample 2 | 53.4798 | nS |
