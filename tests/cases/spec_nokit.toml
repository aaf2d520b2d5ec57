kit = "nokit"

[supply]
vdd_min = 3.0
vdd_max = 3.6

[output_load]
iload_min_ma = 0.0
iload_max_ma = 5.0
cload_max_pf = 100.0

[regulator]
vout = 1.2
vref = 0.9
ibias_ua = 2.0
dropout_v = 0.3

[sense]
current_ua = 1440.0

[pass_pair]
unit_width_um = 10.0
unit_fingers = 2
length_um = 0.45
sense_units = 16
sense_unit_fingers = 1
dropout_margin = 1.25

[ldo]
tail_ratio = 3
pair_gm_id = 18.0
pair_length_um = 2.0
mirror_gm_id = 8.0
mirror_length_um = 2.0
ugf_mhz = 1.40
miller_direct_share = 0.167
zero_mhz = 1.2
cout_pf = 42.0
min_load_ua_per_pf = 1.2
divider_current_ua = 5.0

[front]
chain_stages = 72
chain_wn_um = 3.0
chain_wp_um = 6.0
chain_length_um = 1.0
chain_load_ff = 96.0
decap_pf = 5.0
sink_gm_id = 4.0
sink_length_um = 2.0
shrinker_length_um = 1.0
shrinker_load_ff = 10.0

[control]
good_trip_v = 2.8
good_unit_kohm = 5.0
good_tail_ua = 8.0
regulation_share = 0.025
comparator_tail_ua = 2.0
timer_ua = 2.0
timer_ns = 100.0
timer_margin = 1.2

[floorplan]
chain_height_um = 40.0
