* Glenlo model parameters at tt, set by hand from the tt figures of the sign-off
* run of 378d7fe (gain_code, pout, detector_threshold) until the model bench fits them
.model glenlo glenlo_model
+ gain0_db=5.2 gain1_db=6.6 gain2_db=8.0 gain3_db=9.4 gain4_db=10.8 gain5_db=12.3 gain6_db=13.9 gain7_db=15.5
+ vsat0_v=0.30 vsat7_v=0.80 leak_db=-62
.param trip_dbm=1.0
