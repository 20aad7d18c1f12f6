.model lna_model lna f_match=7.875e+09 rout=36.0975531 vout_dc=0.66645 idd=0.0018943 gin_hi=0.0299460077 bin_hi=0.00544638996 f0_hi=7.746443e+09 q_hi=6.17726897 en_hi=4.07625032e-10 gain_hi=10.4710253 knee_hi=0.020099836 gin_lo=0.0238176498 bin_lo=0.00227235386 f0_lo=7.31387771e+09 q_lo=1.76544723 en_lo=7.08623811e-10 gain_lo=3.03103448 knee_lo=0.0773280459
