* -------------------------------------------------------------------------
* hnmc_opamp_corners.spice    model cards of hnmc_opamp for each corner
* -------------------------------------------------------------------------
* Written by laz-nester views from the sign-off run whose spec/values.csv has the SHA-256 c29ad782717e.
* Each card is hnmc_opamp_CORNER of the module hnmc_opamp_va in hnmc_opamp.va.

.model hnmc_opamp_tt hnmc_opamp_va a0=1.06083e+06 fp1=5.14452 fp2=1.25663e+07 fp3=5.04009e+07 iq=0.000297228 dlow=0.00690037 dhigh=0.0111223
.model hnmc_opamp_ss_hot hnmc_opamp_va a0=409124 fp1=8.38976 fp2=9.71666e+06 fp3=3.24004e+07 iq=0.000279938 dlow=0.0111969 dhigh=0.0145136
.model hnmc_opamp_ss_cold hnmc_opamp_va a0=1.04494e+06 fp1=5.76282 fp2=1.25849e+07 fp3=5.49178e+07 iq=0.000266833 dlow=0.0054607 dhigh=0.010009
.model hnmc_opamp_ff_cold hnmc_opamp_va a0=2.09541e+06 fp1=4.2392 fp2=1.5002e+07 fp3=7.83472e+07 iq=0.000319464 dlow=0.00511039 dhigh=0.00904129
.model hnmc_opamp_sf_cold hnmc_opamp_va a0=1.14852e+06 fp1=6.06694 fp2=1.32614e+07 fp3=6.26844e+07 iq=0.00027703 dlow=0.00525971 dhigh=0.00920162
.model hnmc_opamp_fs_hot hnmc_opamp_va a0=707432 fp1=5.80612 fp2=1.09404e+07 fp3=3.85478e+07 iq=0.00031694 dlow=0.010233 dhigh=0.0139998
