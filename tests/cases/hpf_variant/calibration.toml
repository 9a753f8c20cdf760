# Written by `furl calibrate tests/cases/hpf_variant/hpf.toml`: ngspice on the kit's models, one process a corner and temperature.
kit = "sky130A"
bias_na = [10.0, 20.0]
vcm_v = 0.9
ladder_unit = { w_um = 1.5, l_um = 6.0 }
follower_unit = { w_um = 1.0, l_um = 10.0 }
follower_units = 2
stages = [8, 9, 10, 11, 12, 13, 14]
sink_pa = [0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0]

[[mim]]
cap = "nominal"
ca_ff_per_um2 = 2.0
dw_um = 0.15

[[mim]]
cap = "high"
ca_ff_per_um2 = 2.23
dw_um = 0.245

[[mim]]
cap = "low"
ca_ff_per_um2 = 1.78
dw_um = 0.055

[[point]]
corner = "tt"
temp_c = 0
vdd_v = 1.62
n = 1.21671
ispec_na_per_square = 166.104
vt0_v = 0.602745
source_v = [0.627894, 0.609859, 0.585931, 0.56776, 0.549521, 0.525286, 0.506836, 0.488257, 0.463442, 0.444412, 0.425084]
channel_pa = [0.100099, 0.200097, 0.500094, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10482, 1.10769, 1.112, 1.11579, 1.12021, 1.12741, 1.1343, 1.14291, 1.15792, 1.17294, 1.19192]
division = [216.744, 426.978, 839.767, 1650.48, 3242.96, 6371.09, 12514.8]
division_high = [216.453, 426.349, 838.567, 1648.44, 3239.99, 6368.1, 12516.3]
ladder_gm_id = [29.6334, 29.856, 30.0381, 30.1899, 30.3189, 30.4309, 30.5302]
cp_ff = [19.7121, 16.9794, 14.6019, 12.5625, 10.8368, 9.39598, 8.2075]

[[point]]
corner = "tt"
temp_c = 0
vdd_v = 1.8
n = 1.21549
ispec_na_per_square = 163.965
vt0_v = 0.601534
source_v = [0.62902, 0.610968, 0.587019, 0.568834, 0.55058, 0.526326, 0.507864, 0.489274, 0.464446, 0.445408, 0.426075]
channel_pa = [0.100098, 0.200096, 0.500095, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10581, 1.10867, 1.11295, 1.1167, 1.12109, 1.12822, 1.13504, 1.14356, 1.15842, 1.1733, 1.19212]
division = [216.737, 426.966, 839.742, 1650.43, 3242.86, 6370.87, 12514.3]
division_high = [216.447, 426.336, 838.541, 1648.39, 3239.89, 6367.89, 12515.8]
ladder_gm_id = [29.6334, 29.856, 30.0381, 30.1899, 30.3189, 30.4309, 30.5302]
cp_ff = [19.5517, 16.8359, 14.4756, 12.4532, 10.7434, 9.31721, 8.14166]

[[point]]
corner = "tt"
temp_c = 0
vdd_v = 1.98
n = 1.21436
ispec_na_per_square = 161.884
vt0_v = 0.600317
source_v = [0.630101, 0.612034, 0.588066, 0.569867, 0.5516, 0.527329, 0.508855, 0.490255, 0.465415, 0.446371, 0.427034]
channel_pa = [0.100099, 0.200097, 0.500095, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10672, 1.10956, 1.11381, 1.11754, 1.12189, 1.12896, 1.13572, 1.14415, 1.15887, 1.17361, 1.19227]
division = [216.731, 426.954, 839.717, 1650.38, 3242.76, 6370.68, 12514.0]
division_high = [216.441, 426.324, 838.516, 1648.34, 3239.79, 6367.69, 12515.4]
ladder_gm_id = [29.6335, 29.856, 30.0382, 30.1899, 30.3189, 30.431, 30.5302]
cp_ff = [19.3979, 16.6986, 14.355, 12.3489, 10.6546, 9.24233, 8.07914]

[[point]]
corner = "tt"
temp_c = 27.0
vdd_v = 1.62
n = 1.2175
ispec_na_per_square = 192.796
vt0_v = 0.593704
source_v = [0.674175, 0.654646, 0.628597, 0.608766, 0.588842, 0.562354, 0.542187, 0.521883, 0.494771, 0.473994, 0.45291]
channel_pa = [0.101465, 0.201464, 0.501461, 1.00146, 2.00146, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.0994, 1.10228, 1.1066, 1.11037, 1.11474, 1.12179, 1.12846, 1.13674, 1.15104, 1.16524, 1.18309]
division = [210.83, 413.542, 809.623, 1583.28, 3092.96, 6032.59, 11731.9]
division_high = [210.806, 413.496, 809.756, 1584.5, 3098.74, 6055.46, 11816.6]
ladder_gm_id = [27.0454, 27.2451, 27.4101, 27.5487, 27.6675, 27.7714, 27.8638]
cp_ff = [19.014, 16.3827, 14.1007, 12.1487, 10.5011, 9.12912, 8.00152]

[[point]]
corner = "tt"
temp_c = 27.0
vdd_v = 1.8
n = 1.21624
ispec_na_per_square = 190.485
vt0_v = 0.59254
source_v = [0.675372, 0.655825, 0.629752, 0.609904, 0.589963, 0.563453, 0.543271, 0.522953, 0.495826, 0.475038, 0.453946]
channel_pa = [0.101466, 0.201464, 0.501461, 1.00146, 2.00146, 5.00145, 10.0015, 20.0015, 50.0014, 100.001, 200.001]
kappa = [1.10043, 1.1033, 1.10759, 1.11133, 1.11567, 1.12266, 1.12927, 1.13747, 1.15164, 1.16572, 1.18345]
division = [210.824, 413.53, 809.599, 1583.23, 3092.86, 6032.39, 11731.5]
division_high = [210.8, 413.484, 809.732, 1584.45, 3098.64, 6055.26, 11816.2]
ladder_gm_id = [27.0455, 27.2452, 27.4101, 27.5487, 27.6676, 27.7714, 27.8638]
cp_ff = [18.8642, 16.2488, 13.9831, 12.0469, 10.4141, 9.05558, 7.93983]

[[point]]
corner = "tt"
temp_c = 27.0
vdd_v = 1.98
n = 1.21506
ispec_na_per_square = 188.212
vt0_v = 0.591361
source_v = [0.676523, 0.656959, 0.630864, 0.611, 0.591043, 0.564514, 0.544318, 0.523987, 0.496845, 0.476049, 0.45495]
channel_pa = [0.101467, 0.201465, 0.501462, 1.00146, 2.00146, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.10139, 1.10424, 1.1085, 1.11222, 1.11652, 1.12346, 1.13001, 1.13813, 1.15218, 1.16615, 1.18375]
division = [210.818, 413.518, 809.575, 1583.18, 3092.77, 6032.18, 11731.1]
division_high = [210.794, 413.472, 809.708, 1584.4, 3098.54, 6055.06, 11815.8]
ladder_gm_id = [27.0455, 27.2452, 27.4101, 27.5488, 27.6676, 27.7714, 27.8638]
cp_ff = [18.7203, 16.1205, 13.8706, 11.9497, 10.3312, 8.98557, 7.88117]

[[point]]
corner = "tt"
temp_c = 70.0
vdd_v = 1.62
n = 1.21879
ispec_na_per_square = 237.38
vt0_v = 0.580631
source_v = [0.718463, 0.707704, 0.687768, 0.66927, 0.648876, 0.620228, 0.597829, 0.575037, 0.544433, 0.520927, 0.497065]
channel_pa = [0.253945, 0.353943, 0.653941, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.0951, 1.09669, 1.09984, 1.10309, 1.10713, 1.11387, 1.12031, 1.12828, 1.142, 1.15554, 1.17248]
division = [199.039, 380.598, 713.417, 1293.62, 2221.65, 3519.5, 5031.33]
division_high = [201.282, 388.721, 742.404, 1392.11, 2528.48, 4355.17, 6927.68]
ladder_gm_id = [23.7403, 23.9128, 24.0543, 24.1704, 24.2646, 24.3385, 24.3934]
cp_ff = [18.2479, 15.8204, 13.778, 12.1166, 10.827, 9.88714, 9.25293]

[[point]]
corner = "tt"
temp_c = 70.0
vdd_v = 1.8
n = 1.21746
ispec_na_per_square = 234.746
vt0_v = 0.579511
source_v = [0.719744, 0.708973, 0.689018, 0.670504, 0.65009, 0.621418, 0.599, 0.576191, 0.545566, 0.522046, 0.498172]
channel_pa = [0.253943, 0.353944, 0.653941, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09618, 1.09775, 1.10089, 1.10411, 1.10812, 1.1148, 1.12119, 1.1291, 1.14271, 1.15615, 1.173]
division = [199.033, 380.587, 713.396, 1293.59, 2221.58, 3519.39, 5031.19]
division_high = [201.276, 388.709, 742.382, 1392.07, 2528.4, 4355.03, 6927.46]
ladder_gm_id = [23.7403, 23.9129, 24.0543, 24.1704, 24.2646, 24.3386, 24.3934]
cp_ff = [18.1106, 15.6973, 13.6688, 12.0201, 10.7411, 9.80967, 9.18133]

[[point]]
corner = "tt"
temp_c = 70.0
vdd_v = 1.98
n = 1.21622
ispec_na_per_square = 232.119
vt0_v = 0.578365
source_v = [0.720977, 0.710198, 0.690225, 0.671694, 0.651263, 0.622568, 0.600133, 0.577308, 0.546664, 0.523132, 0.499247]
channel_pa = [0.253944, 0.353944, 0.653942, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09718, 1.09874, 1.10185, 1.10506, 1.10904, 1.11567, 1.12201, 1.12986, 1.14336, 1.15671, 1.17346]
division = [199.028, 380.577, 713.376, 1293.55, 2221.52, 3519.29, 5031.03]
division_high = [201.271, 388.699, 742.361, 1392.03, 2528.33, 4354.89, 6927.25]
ladder_gm_id = [23.7404, 23.9129, 24.0544, 24.1704, 24.2646, 24.3386, 24.3935]
cp_ff = [17.9786, 15.5792, 13.5642, 11.9277, 10.6591, 9.73567, 9.113]

[[point]]
corner = "tt"
temp_c = 100.0
vdd_v = 1.62
n = 1.21915
ispec_na_per_square = 269.725
vt0_v = 0.572415
source_v = [0.689535, 0.688036, 0.683882, 0.677881, 0.66825, 0.649078, 0.630212, 0.60866, 0.577587, 0.552872, 0.527429]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10228, 1.10258, 1.10343, 1.10469, 1.10684, 1.11156, 1.11693, 1.12415, 1.13715, 1.15025, 1.16675]
division = [153.653, 244.072, 349.406, 449.053, 526.376, 577.607, 608.051]
division_high = [173.485, 299.394, 476.878, 686.158, 886.769, 1044.3, 1149.62]
ladder_gm_id = [21.8255, 21.9568, 22.0498, 22.1114, 22.1493, 22.171, 22.1829]
cp_ff = [18.9553, 17.2538, 16.0755, 15.3263, 14.8841, 14.6373, 14.5044]

[[point]]
corner = "tt"
temp_c = 100.0
vdd_v = 1.8
n = 1.21779
ispec_na_per_square = 266.853
vt0_v = 0.571313
source_v = [0.690813, 0.689312, 0.685155, 0.679148, 0.669508, 0.650319, 0.631438, 0.609868, 0.578773, 0.554043, 0.528585]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.1033, 1.1036, 1.10445, 1.1057, 1.10783, 1.11252, 1.11785, 1.12501, 1.13791, 1.15092, 1.16735]
division = [153.649, 244.065, 349.396, 449.041, 526.362, 577.592, 608.036]
division_high = [173.48, 299.386, 476.865, 686.139, 886.746, 1044.27, 1149.59]
ladder_gm_id = [21.8256, 21.9568, 22.0498, 22.1114, 22.1493, 22.171, 22.1829]
cp_ff = [18.8192, 17.1266, 15.955, 15.2103, 14.771, 14.5258, 14.3938]

[[point]]
corner = "tt"
temp_c = 100.0
vdd_v = 1.98
n = 1.21652
ispec_na_per_square = 263.965
vt0_v = 0.570178
source_v = [0.692048, 0.690546, 0.686385, 0.680373, 0.670726, 0.651521, 0.632625, 0.61104, 0.579924, 0.555179, 0.529708]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10426, 1.10455, 1.10539, 1.10664, 1.10875, 1.1134, 1.11869, 1.1258, 1.13861, 1.15154, 1.16788]
division = [153.645, 244.059, 349.388, 449.03, 526.349, 577.578, 608.022]
division_high = [173.475, 299.378, 476.853, 686.121, 886.722, 1044.24, 1149.56]
ladder_gm_id = [21.8256, 21.9568, 22.0499, 22.1115, 22.1493, 22.1711, 22.1829]
cp_ff = [18.6882, 17.0041, 15.8391, 15.0989, 14.6623, 14.4186, 14.2875]

[[point]]
corner = "ss"
temp_c = 0
vdd_v = 1.62
n = 1.21784
ispec_na_per_square = 160.025
vt0_v = 0.621412
source_v = [0.611672, 0.593629, 0.56969, 0.55151, 0.533262, 0.509011, 0.490546, 0.471951, 0.447106, 0.428047, 0.408682]
channel_pa = [0.100097, 0.200096, 0.500093, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10524, 1.10814, 1.11251, 1.11636, 1.12086, 1.12821, 1.13525, 1.14407, 1.15947, 1.17486, 1.19428]
division = [217.501, 428.668, 843.504, 1658.68, 3260.82, 6409.74, 12597.9]
division_high = [217.225, 428.064, 842.346, 1656.71, 3257.97, 6406.95, 12599.8]
ladder_gm_id = [29.6092, 29.8343, 30.0184, 30.1716, 30.3017, 30.4145, 30.5144]
cp_ff = [20.265, 17.498, 15.0872, 13.0165, 11.2621, 9.79589, 8.58534]

[[point]]
corner = "ss"
temp_c = 0
vdd_v = 1.8
n = 1.21669
ispec_na_per_square = 158.141
vt0_v = 0.620268
source_v = [0.612731, 0.594673, 0.570715, 0.552522, 0.53426, 0.509992, 0.491516, 0.47291, 0.448053, 0.428987, 0.409618]
channel_pa = [0.100097, 0.200095, 0.500094, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10616, 1.10905, 1.11338, 1.1172, 1.12167, 1.12895, 1.13593, 1.14467, 1.15992, 1.17518, 1.19446]
division = [217.495, 428.656, 843.48, 1658.63, 3260.71, 6409.54, 12597.6]
division_high = [217.219, 428.051, 842.321, 1656.66, 3257.86, 6406.74, 12599.3]
ladder_gm_id = [29.6092, 29.8343, 30.0184, 30.1716, 30.3017, 30.4146, 30.5145]
cp_ff = [20.1122, 17.361, 14.9666, 12.9119, 11.1728, 9.72041, 8.52219]

[[point]]
corner = "ss"
temp_c = 0
vdd_v = 1.98
n = 1.21563
ispec_na_per_square = 156.302
vt0_v = 0.619119
source_v = [0.613751, 0.595679, 0.571704, 0.553497, 0.535222, 0.510939, 0.492452, 0.473837, 0.44897, 0.429898, 0.410525]
channel_pa = [0.100098, 0.200096, 0.500093, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10701, 1.10988, 1.11419, 1.11799, 1.12242, 1.12964, 1.13656, 1.14521, 1.16032, 1.17545, 1.19458]
division = [217.489, 428.645, 843.456, 1658.58, 3260.61, 6409.34, 12597.2]
division_high = [217.213, 428.04, 842.297, 1656.61, 3257.77, 6406.54, 12598.9]
ladder_gm_id = [29.6092, 29.8343, 30.0184, 30.1716, 30.3018, 30.4146, 30.5145]
cp_ff = [19.9653, 17.2296, 14.851, 12.8119, 11.0874, 9.64845, 8.46206]

[[point]]
corner = "ss"
temp_c = 27.0
vdd_v = 1.62
n = 1.21854
ispec_na_per_square = 184.551
vt0_v = 0.612166
source_v = [0.657825, 0.638287, 0.612226, 0.592385, 0.57245, 0.545945, 0.525762, 0.505439, 0.478297, 0.45749, 0.436369]
channel_pa = [0.101464, 0.201462, 0.501459, 1.00146, 2.00146, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.09986, 1.10276, 1.10713, 1.11096, 1.1154, 1.12258, 1.12939, 1.13785, 1.1525, 1.16703, 1.18526]
division = [211.528, 415.095, 813.048, 1590.77, 3109.22, 6067.6, 11806.7]
division_high = [211.522, 415.08, 813.234, 1592.08, 3115.16, 6090.78, 11892.1]
ladder_gm_id = [27.0241, 27.226, 27.3925, 27.5324, 27.6522, 27.7567, 27.8496]
cp_ff = [19.5597, 16.8941, 14.5792, 12.5964, 10.9207, 9.52394, 8.37494]

[[point]]
corner = "ss"
temp_c = 27.0
vdd_v = 1.8
n = 1.21735
ispec_na_per_square = 182.54
vt0_v = 0.611068
source_v = [0.65895, 0.639395, 0.613312, 0.593455, 0.573504, 0.546979, 0.526783, 0.506447, 0.479291, 0.458474, 0.437346]
channel_pa = [0.101464, 0.201463, 0.501459, 1.00146, 2.00146, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.10082, 1.10371, 1.10805, 1.11185, 1.11626, 1.12338, 1.13014, 1.13852, 1.15304, 1.16747, 1.18559]
division = [211.522, 415.084, 813.025, 1590.72, 3109.13, 6067.41, 11806.3]
division_high = [211.516, 415.069, 813.21, 1592.03, 3115.06, 6090.59, 11891.7]
ladder_gm_id = [27.0242, 27.226, 27.3926, 27.5324, 27.6522, 27.7567, 27.8497]
cp_ff = [19.417, 16.7665, 14.467, 12.4991, 10.8375, 9.45354, 8.31585]

[[point]]
corner = "ss"
temp_c = 27.0
vdd_v = 1.98
n = 1.21625
ispec_na_per_square = 180.558
vt0_v = 0.609959
source_v = [0.660034, 0.640464, 0.61436, 0.594488, 0.574523, 0.54798, 0.527771, 0.507423, 0.480253, 0.459429, 0.438294]
channel_pa = [0.101465, 0.201461, 0.50146, 1.00146, 2.00146, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.10171, 1.10458, 1.1089, 1.11267, 1.11705, 1.12412, 1.13082, 1.13914, 1.15353, 1.16785, 1.18586]
division = [211.517, 415.072, 813.002, 1590.68, 3109.03, 6067.23, 11805.9]
division_high = [211.511, 415.057, 813.187, 1591.99, 3114.97, 6090.4, 11891.3]
ladder_gm_id = [27.0242, 27.226, 27.3926, 27.5325, 27.6522, 27.7568, 27.8497]
cp_ff = [19.2797, 16.6439, 14.3593, 12.406, 10.758, 9.38634, 8.25951]

[[point]]
corner = "ss"
temp_c = 70.0
vdd_v = 1.62
n = 1.21968
ispec_na_per_square = 225.17
vt0_v = 0.598755
source_v = [0.701903, 0.691138, 0.671191, 0.652684, 0.632277, 0.603609, 0.581193, 0.55838, 0.527742, 0.504203, 0.480301]
channel_pa = [0.253942, 0.353942, 0.65394, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09566, 1.09726, 1.10045, 1.10374, 1.10783, 1.11468, 1.12125, 1.12939, 1.14341, 1.15724, 1.1745]
division = [199.645, 381.902, 716.111, 1298.85, 2230.85, 3533.55, 5049.47]
division_high = [201.916, 390.094, 745.312, 1398.05, 2539.87, 4375.0, 6957.68]
ladder_gm_id = [23.7223, 23.8965, 24.0393, 24.1563, 24.2511, 24.3255, 24.3807]
cp_ff = [18.7846, 16.3243, 14.2518, 12.5642, 11.2532, 10.2976, 9.65283]

[[point]]
corner = "ss"
temp_c = 70.0
vdd_v = 1.8
n = 1.21845
ispec_na_per_square = 222.914
vt0_v = 0.597701
source_v = [0.703104, 0.69233, 0.672365, 0.653841, 0.633417, 0.604727, 0.582293, 0.559464, 0.528807, 0.505256, 0.481343]
channel_pa = [0.253943, 0.353942, 0.653939, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09666, 1.09824, 1.10141, 1.10468, 1.10875, 1.11555, 1.12206, 1.13014, 1.14405, 1.15779, 1.17498]
division = [199.64, 381.891, 716.091, 1298.82, 2230.78, 3533.45, 5049.33]
division_high = [201.91, 390.084, 745.291, 1398.01, 2539.8, 4374.87, 6957.48]
ladder_gm_id = [23.7223, 23.8966, 24.0393, 24.1563, 24.2512, 24.3256, 24.3807]
cp_ff = [18.6541, 16.2072, 14.1478, 12.4722, 11.1713, 10.2236, 9.5844]

[[point]]
corner = "ss"
temp_c = 70.0
vdd_v = 1.98
n = 1.21729
ispec_na_per_square = 220.662
vt0_v = 0.596625
source_v = [0.704264, 0.69348, 0.673499, 0.654961, 0.63452, 0.605809, 0.58336, 0.560516, 0.529841, 0.506278, 0.482356]
channel_pa = [0.253942, 0.353942, 0.65394, 1.15394, 2.15394, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09758, 1.09916, 1.10231, 1.10556, 1.10959, 1.11635, 1.12282, 1.13083, 1.14465, 1.1583, 1.1754]
division = [199.635, 381.881, 716.072, 1298.78, 2230.72, 3533.34, 5049.19]
division_high = [201.905, 390.073, 745.271, 1397.97, 2539.72, 4374.74, 6957.27]
ladder_gm_id = [23.7224, 23.8966, 24.0393, 24.1563, 24.2512, 24.3256, 24.3807]
cp_ff = [18.5282, 16.0945, 14.0479, 12.3838, 11.0928, 10.1527, 9.51891]

[[point]]
corner = "ss"
temp_c = 100.0
vdd_v = 1.62
n = 1.21997
ispec_na_per_square = 254.406
vt0_v = 0.590277
source_v = [0.672795, 0.671295, 0.667138, 0.661132, 0.651495, 0.632307, 0.613426, 0.591853, 0.560744, 0.535995, 0.510509]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10302, 1.10333, 1.10419, 1.10548, 1.10765, 1.11246, 1.11793, 1.12529, 1.13857, 1.15193, 1.16873]
division = [154.03, 244.663, 350.188, 449.932, 527.257, 578.443, 608.836]
division_high = [173.96, 300.241, 478.193, 687.876, 888.673, 1046.17, 1151.37]
ladder_gm_id = [21.8087, 21.9411, 22.035, 22.097, 22.1351, 22.157, 22.1689]
cp_ff = [19.5025, 17.78, 16.5867, 15.828, 15.3803, 15.1304, 14.996]

[[point]]
corner = "ss"
temp_c = 100.0
vdd_v = 1.8
n = 1.21871
ispec_na_per_square = 251.97
vt0_v = 0.589241
source_v = [0.673993, 0.672491, 0.668331, 0.66232, 0.652675, 0.633472, 0.614576, 0.592987, 0.561858, 0.537094, 0.511595]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10397, 1.10427, 1.10513, 1.10641, 1.10857, 1.11334, 1.11877, 1.12608, 1.13926, 1.15255, 1.16929]
division = [154.026, 244.657, 350.179, 449.921, 527.244, 578.429, 608.821]
division_high = [173.955, 300.234, 478.18, 687.858, 888.65, 1046.15, 1151.34]
ladder_gm_id = [21.8087, 21.9411, 22.035, 22.0971, 22.1352, 22.157, 22.169]
cp_ff = [19.3734, 17.6591, 16.4721, 15.7177, 15.2726, 15.0243, 14.8907]

[[point]]
corner = "ss"
temp_c = 100.0
vdd_v = 1.98
n = 1.21752
ispec_na_per_square = 249.518
vt0_v = 0.588178
source_v = [0.675153, 0.67365, 0.669487, 0.663471, 0.653818, 0.634601, 0.615691, 0.594088, 0.56294, 0.538163, 0.512652]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10485, 1.10515, 1.106, 1.10727, 1.10942, 1.11416, 1.11955, 1.12681, 1.1399, 1.15311, 1.16978]
division = [154.022, 244.651, 350.171, 449.91, 527.232, 578.415, 608.808]
division_high = [173.951, 300.226, 478.168, 687.84, 888.628, 1046.12, 1151.31]
ladder_gm_id = [21.8088, 21.9412, 22.035, 22.0971, 22.1352, 22.1571, 22.169]
cp_ff = [19.2486, 17.5425, 16.3617, 15.6115, 15.169, 14.9221, 14.7893]

[[point]]
corner = "ff"
temp_c = 0
vdd_v = 1.62
n = 1.21563
ispec_na_per_square = 172.235
vt0_v = 0.584124
source_v = [0.644071, 0.626043, 0.602126, 0.583964, 0.565735, 0.541516, 0.52308, 0.504519, 0.479732, 0.46073, 0.441437]
channel_pa = [0.1001, 0.200098, 0.500096, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10437, 1.10721, 1.11147, 1.1152, 1.11955, 1.12661, 1.13335, 1.14176, 1.15642, 1.17109, 1.18964]
division = [215.99, 425.295, 836.043, 1642.31, 3225.16, 6332.53, 12431.7]
division_high = [215.687, 424.647, 834.814, 1640.23, 3222.14, 6329.5, 12433.2]
ladder_gm_id = [29.6562, 29.8764, 30.0566, 30.207, 30.335, 30.4462, 30.5449]
cp_ff = [19.1475, 16.448, 14.1023, 12.0928, 10.3945, 8.97793, 7.81049]

[[point]]
corner = "ff"
temp_c = 0
vdd_v = 1.8
n = 1.21433
ispec_na_per_square = 169.826
vt0_v = 0.582847
source_v = [0.64526, 0.627215, 0.603275, 0.585098, 0.566853, 0.542614, 0.524165, 0.505591, 0.480791, 0.461781, 0.442482]
channel_pa = [0.1001, 0.200098, 0.500096, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10543, 1.10825, 1.11248, 1.11618, 1.12049, 1.12748, 1.13415, 1.14247, 1.15697, 1.17149, 1.18987]
division = [215.983, 425.282, 836.017, 1642.26, 3225.05, 6332.32, 12431.3]
division_high = [215.681, 424.634, 834.787, 1640.17, 3222.03, 6329.27, 12432.7]
ladder_gm_id = [29.6563, 29.8764, 30.0567, 30.2071, 30.335, 30.4463, 30.5449]
cp_ff = [18.98, 16.2982, 13.9708, 11.979, 10.2974, 8.89613, 7.74214]

[[point]]
corner = "ff"
temp_c = 0
vdd_v = 1.98
n = 1.21314
ispec_na_per_square = 167.493
vt0_v = 0.581564
source_v = [0.646399, 0.628338, 0.604379, 0.586186, 0.567928, 0.54367, 0.525208, 0.506624, 0.481811, 0.462794, 0.443491]
channel_pa = [0.100101, 0.200099, 0.500096, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10639, 1.1092, 1.1134, 1.11707, 1.12134, 1.12827, 1.13487, 1.14311, 1.15745, 1.17182, 1.19004]
division = [215.977, 425.269, 835.991, 1642.21, 3224.95, 6332.11, 12430.9]
division_high = [215.675, 424.621, 834.762, 1640.12, 3221.92, 6329.06, 12432.3]
ladder_gm_id = [29.6563, 29.8764, 30.0567, 30.2071, 30.3351, 30.4463, 30.545]
cp_ff = [18.8199, 16.1554, 13.8454, 11.8708, 10.2053, 8.81857, 7.67746]

[[point]]
corner = "ff"
temp_c = 27.0
vdd_v = 1.62
n = 1.21651
ispec_na_per_square = 201.198
vt0_v = 0.575287
source_v = [0.690471, 0.670951, 0.644915, 0.625095, 0.605182, 0.578711, 0.55856, 0.538274, 0.511193, 0.490444, 0.469396]
channel_pa = [0.101468, 0.201465, 0.501463, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0014, 100.001, 200.001]
kappa = [1.09891, 1.10177, 1.10604, 1.10977, 1.11407, 1.12099, 1.12753, 1.13563, 1.14962, 1.16351, 1.18099]
division = [210.133, 411.989, 806.196, 1575.78, 3076.64, 5997.34, 11656.4]
division_high = [210.094, 411.92, 806.294, 1576.95, 3082.37, 6020.18, 11741.0]
ladder_gm_id = [27.0655, 27.2632, 27.4265, 27.564, 27.6819, 27.7851, 27.877]
cp_ff = [18.4565, 15.8581, 13.6078, 11.6853, 10.0645, 8.71616, 7.60896]

[[point]]
corner = "ff"
temp_c = 27.0
vdd_v = 1.8
n = 1.21517
ispec_na_per_square = 198.562
vt0_v = 0.574057
source_v = [0.691738, 0.672198, 0.646137, 0.626298, 0.606366, 0.579873, 0.559705, 0.539404, 0.512306, 0.491547, 0.47049]
channel_pa = [0.101467, 0.201466, 0.501463, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0014, 100.001, 200.001]
kappa = [1.10002, 1.10286, 1.1071, 1.1108, 1.11506, 1.12192, 1.1284, 1.13642, 1.15027, 1.16403, 1.18138]
division = [210.127, 411.977, 806.171, 1575.72, 3076.54, 5997.13, 11655.9]
division_high = [210.088, 411.908, 806.269, 1576.9, 3082.26, 6019.97, 11740.6]
ladder_gm_id = [27.0655, 27.2632, 27.4266, 27.564, 27.682, 27.7851, 27.877]
cp_ff = [18.2999, 15.7184, 13.4851, 11.5792, 9.97396, 8.63971, 7.54488]

[[point]]
corner = "ff"
temp_c = 27.0
vdd_v = 1.98
n = 1.21392
ispec_na_per_square = 195.979
vt0_v = 0.57281
source_v = [0.692952, 0.673395, 0.64731, 0.627454, 0.607506, 0.580992, 0.560809, 0.540495, 0.513381, 0.492612, 0.471548]
channel_pa = [0.101467, 0.201465, 0.501463, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0014, 100.001, 200.001]
kappa = [1.10104, 1.10386, 1.10807, 1.11174, 1.11597, 1.12278, 1.12919, 1.13713, 1.15085, 1.16449, 1.18171]
division = [210.121, 411.965, 806.147, 1575.68, 3076.44, 5996.94, 11655.6]
division_high = [210.082, 411.896, 806.244, 1576.85, 3082.16, 6019.76, 11740.2]
ladder_gm_id = [27.0656, 27.2632, 27.4266, 27.5641, 27.682, 27.7851, 27.877]
cp_ff = [18.1499, 15.5848, 13.3681, 11.4782, 9.88789, 8.56712, 7.48412]

[[point]]
corner = "ff"
temp_c = 70.0
vdd_v = 1.62
n = 1.21794
ispec_na_per_square = 249.999
vt0_v = 0.562555
source_v = [0.734959, 0.724205, 0.70428, 0.685793, 0.665412, 0.636784, 0.614402, 0.591631, 0.561061, 0.537586, 0.513763]
channel_pa = [0.253945, 0.353945, 0.653943, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09453, 1.0961, 1.09922, 1.10243, 1.10641, 1.11304, 1.11937, 1.12719, 1.14063, 1.15389, 1.17051]
division = [198.427, 379.278, 710.675, 1288.26, 2212.11, 3504.67, 5011.67]
division_high = [200.648, 387.344, 739.479, 1386.12, 2516.91, 4334.83, 6896.48]
ladder_gm_id = [23.7572, 23.9282, 24.0684, 24.1836, 24.2771, 24.3507, 24.4053]
cp_ff = [17.6991, 15.3032, 13.2898, 11.6536, 10.3844, 9.45981, 8.83574]

[[point]]
corner = "ff"
temp_c = 70.0
vdd_v = 1.8
n = 1.21652
ispec_na_per_square = 246.946
vt0_v = 0.561368
source_v = [0.736316, 0.725551, 0.705605, 0.6871, 0.666698, 0.638043, 0.615642, 0.592852, 0.56226, 0.53877, 0.514934]
channel_pa = [0.253946, 0.353945, 0.653943, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09569, 1.09724, 1.10034, 1.10353, 1.10748, 1.11405, 1.12032, 1.12807, 1.14139, 1.15455, 1.17108]
division = [198.421, 379.267, 710.653, 1288.22, 2212.04, 3504.55, 5011.51]
division_high = [200.642, 387.332, 739.457, 1386.08, 2516.83, 4334.68, 6896.25]
ladder_gm_id = [23.7573, 23.9282, 24.0684, 24.1836, 24.2772, 24.3507, 24.4053]
cp_ff = [17.5555, 15.1746, 13.1758, 11.5529, 10.295, 9.37913, 8.76122]

[[point]]
corner = "ff"
temp_c = 70.0
vdd_v = 1.98
n = 1.21521
ispec_na_per_square = 243.906
vt0_v = 0.560152
source_v = [0.73762, 0.726845, 0.70688, 0.688358, 0.667938, 0.639259, 0.616839, 0.594032, 0.563419, 0.539916, 0.516069]
channel_pa = [0.253947, 0.353946, 0.653943, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09675, 1.09829, 1.10137, 1.10454, 1.10846, 1.11498, 1.12119, 1.12888, 1.14209, 1.15515, 1.17157]
division = [198.416, 379.256, 710.632, 1288.18, 2211.97, 3504.44, 5011.37]
division_high = [200.636, 387.321, 739.435, 1386.04, 2516.75, 4334.54, 6896.02]
ladder_gm_id = [23.7573, 23.9282, 24.0685, 24.1837, 24.2772, 24.3507, 24.4054]
cp_ff = [17.4177, 15.0515, 13.0668, 11.4568, 10.2097, 9.30227, 8.69029]

[[point]]
corner = "ff"
temp_c = 100.0
vdd_v = 1.62
n = 1.21837
ispec_na_per_square = 285.691
vt0_v = 0.554604
source_v = [0.706205, 0.704707, 0.700556, 0.694558, 0.684935, 0.665777, 0.646928, 0.625397, 0.594359, 0.569677, 0.544275]
channel_pa = [2.31471, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10152, 1.10182, 1.10265, 1.1039, 1.10601, 1.11066, 1.11594, 1.12302, 1.13577, 1.14861, 1.16481]
division = [153.267, 243.459, 348.584, 448.114, 525.417, 576.68, 607.167]
division_high = [173.005, 298.533, 475.533, 684.381, 884.774, 1042.3, 1147.74]
ladder_gm_id = [21.8414, 21.9715, 22.0638, 22.1249, 22.1625, 22.1842, 22.196]
cp_ff = [18.3966, 16.7155, 15.5516, 14.8116, 14.3748, 14.1308, 13.9995]

[[point]]
corner = "ff"
temp_c = 100.0
vdd_v = 1.8
n = 1.21692
ispec_na_per_square = 282.331
vt0_v = 0.553435
source_v = [0.70756, 0.70606, 0.701905, 0.695902, 0.686269, 0.667093, 0.648227, 0.626677, 0.595615, 0.570917, 0.545499]
channel_pa = [2.31471, 2.41471, 2.71471, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10263, 1.10292, 1.10375, 1.10499, 1.10708, 1.11169, 1.11692, 1.12394, 1.13659, 1.14934, 1.16546]
division = [153.263, 243.452, 348.575, 448.102, 525.403, 576.665, 607.151]
division_high = [173.001, 298.525, 475.519, 684.361, 884.749, 1042.27, 1147.71]
ladder_gm_id = [21.8414, 21.9715, 22.0638, 22.1249, 22.1626, 22.1842, 22.196]
cp_ff = [18.2541, 16.5823, 15.4255, 14.6904, 14.2565, 14.0142, 13.8838]

[[point]]
corner = "ff"
temp_c = 100.0
vdd_v = 1.98
n = 1.21557
ispec_na_per_square = 278.954
vt0_v = 0.552227
source_v = [0.708867, 0.707366, 0.703207, 0.697198, 0.687557, 0.668364, 0.649482, 0.627915, 0.596831, 0.572117, 0.546686]
channel_pa = [2.3147, 2.41471, 2.71471, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10364, 1.10394, 1.10476, 1.10599, 1.10807, 1.11264, 1.11783, 1.12479, 1.13734, 1.15, 1.16603]
division = [153.259, 243.446, 348.565, 448.09, 525.389, 576.65, 607.136]
division_high = [172.996, 298.517, 475.506, 684.342, 884.725, 1042.25, 1147.68]
ladder_gm_id = [21.8415, 21.9715, 22.0638, 22.125, 22.1626, 22.1842, 22.196]
cp_ff = [18.1171, 16.4544, 15.3046, 14.5741, 14.1432, 13.9026, 13.7731]

[[point]]
corner = "sf"
temp_c = 0
vdd_v = 1.62
n = 1.2145
ispec_na_per_square = 164.873
vt0_v = 0.569899
source_v = [0.654843, 0.636817, 0.612903, 0.594744, 0.576518, 0.552301, 0.533865, 0.515303, 0.490509, 0.471497, 0.452188]
channel_pa = [0.100102, 0.2001, 0.500097, 1.0001, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10424, 1.10706, 1.11131, 1.11505, 1.11942, 1.12654, 1.13337, 1.14191, 1.15684, 1.17179, 1.1907]
division = [215.308, 423.78, 832.716, 1635.08, 3209.54, 6298.97, 12359.8]
division_high = [215.047, 423.212, 831.646, 1633.31, 3207.15, 6297.26, 12364.2]
ladder_gm_id = [29.6331, 29.8555, 30.0376, 30.1893, 30.3183, 30.4302, 30.5294]
cp_ff = [19.1786, 16.4586, 14.0918, 12.0615, 10.3434, 8.90871, 7.72508]

[[point]]
corner = "sf"
temp_c = 0
vdd_v = 1.8
n = 1.21327
ispec_na_per_square = 162.691
vt0_v = 0.568674
source_v = [0.655996, 0.637954, 0.61402, 0.595845, 0.577604, 0.553368, 0.53492, 0.516346, 0.49154, 0.472521, 0.453207]
channel_pa = [0.100101, 0.2001, 0.500097, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10524, 1.10805, 1.11227, 1.11598, 1.1203, 1.12736, 1.13411, 1.14257, 1.15733, 1.17214, 1.19088]
division = [215.302, 423.767, 832.691, 1635.02, 3209.43, 6298.77, 12359.5]
division_high = [215.041, 423.2, 831.621, 1633.26, 3207.05, 6297.05, 12363.8]
ladder_gm_id = [29.6331, 29.8556, 30.0376, 30.1893, 30.3183, 30.4303, 30.5295]
cp_ff = [19.0143, 16.3117, 13.9626, 11.9496, 10.2478, 8.8281, 7.6577]

[[point]]
corner = "sf"
temp_c = 0
vdd_v = 1.98
n = 1.21213
ispec_na_per_square = 160.574
vt0_v = 0.567442
source_v = [0.657103, 0.639046, 0.615092, 0.596904, 0.578649, 0.554396, 0.535936, 0.517352, 0.492535, 0.473509, 0.454192]
channel_pa = [0.100101, 0.200099, 0.500098, 1.0001, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10616, 1.10895, 1.11314, 1.11682, 1.12111, 1.1281, 1.13479, 1.14316, 1.15777, 1.17242, 1.191]
division = [215.296, 423.755, 832.666, 1634.97, 3209.33, 6298.56, 12359.1]
division_high = [215.035, 423.187, 831.596, 1633.21, 3206.95, 6296.84, 12363.4]
ladder_gm_id = [29.6332, 29.8556, 30.0376, 30.1893, 30.3183, 30.4303, 30.5295]
cp_ff = [18.8571, 16.1712, 13.8393, 11.843, 10.157, 8.75158, 7.59384]

[[point]]
corner = "sf"
temp_c = 27.0
vdd_v = 1.62
n = 1.21536
ispec_na_per_square = 191.603
vt0_v = 0.5608
source_v = [0.701127, 0.681608, 0.655574, 0.635755, 0.615844, 0.589375, 0.569223, 0.548936, 0.521848, 0.501091, 0.480028]
channel_pa = [0.101468, 0.201466, 0.501464, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0015, 100.001, 200.001]
kappa = [1.09885, 1.10169, 1.10595, 1.10967, 1.11398, 1.12095, 1.12756, 1.13576, 1.14997, 1.16409, 1.18185]
division = [209.504, 410.591, 803.125, 1569.09, 3062.21, 5966.38, 11590.4]
division_high = [209.51, 410.611, 803.401, 1570.63, 3068.67, 5990.72, 11678.1]
ladder_gm_id = [27.0452, 27.2448, 27.4096, 27.5482, 27.667, 27.7707, 27.8631]
cp_ff = [18.4811, 15.8625, 13.5915, 11.6488, 10.0091, 8.64357, 7.52114]

[[point]]
corner = "sf"
temp_c = 27.0
vdd_v = 1.8
n = 1.21409
ispec_na_per_square = 189.241
vt0_v = 0.559625
source_v = [0.702353, 0.682816, 0.656758, 0.636921, 0.616993, 0.590502, 0.570336, 0.550034, 0.522931, 0.502164, 0.481093]
channel_pa = [0.101468, 0.201467, 0.501464, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0015, 100.001, 200.001]
kappa = [1.09991, 1.10273, 1.10695, 1.11064, 1.11492, 1.12183, 1.12837, 1.1365, 1.15056, 1.16456, 1.18219]
division = [209.498, 410.579, 803.101, 1569.04, 3062.12, 5966.19, 11590.1]
division_high = [209.504, 410.599, 803.376, 1570.58, 3068.57, 5990.52, 11677.7]
ladder_gm_id = [27.0452, 27.2448, 27.4096, 27.5482, 27.667, 27.7708, 27.8631]
cp_ff = [18.3277, 15.7256, 13.4712, 11.5447, 9.92015, 8.56838, 7.45807]

[[point]]
corner = "sf"
temp_c = 27.0
vdd_v = 1.98
n = 1.21291
ispec_na_per_square = 186.925
vt0_v = 0.558434
source_v = [0.703531, 0.683977, 0.657896, 0.638044, 0.6181, 0.591589, 0.571409, 0.551094, 0.523977, 0.503201, 0.482124]
channel_pa = [0.101468, 0.201466, 0.501463, 1.00146, 2.00146, 5.00146, 10.0015, 20.0015, 50.0015, 100.001, 200.001]
kappa = [1.10087, 1.10367, 1.10787, 1.11154, 1.11578, 1.12263, 1.12912, 1.13716, 1.1511, 1.16497, 1.18247]
division = [209.492, 410.567, 803.077, 1569.0, 3062.02, 5966.0, 11589.6]
division_high = [209.499, 410.587, 803.353, 1570.53, 3068.48, 5990.33, 11677.3]
ladder_gm_id = [27.0453, 27.2448, 27.4097, 27.5482, 27.667, 27.7708, 27.8631]
cp_ff = [18.1807, 15.5945, 13.3562, 11.4454, 9.83545, 8.49689, 7.3982]

[[point]]
corner = "sf"
temp_c = 70.0
vdd_v = 1.62
n = 1.21676
ispec_na_per_square = 236.441
vt0_v = 0.547655
source_v = [0.745439, 0.734685, 0.71476, 0.696273, 0.675891, 0.647263, 0.62488, 0.602106, 0.571529, 0.548045, 0.524208]
channel_pa = [0.253946, 0.353946, 0.653943, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09455, 1.09611, 1.09923, 1.10243, 1.10642, 1.11308, 1.11945, 1.12735, 1.14095, 1.15439, 1.17122]
division = [197.868, 378.07, 708.172, 1283.39, 2203.48, 3491.28, 4993.91]
division_high = [200.13, 386.198, 737.02, 1381.06, 2507.09, 4317.54, 6869.86]
ladder_gm_id = [23.7401, 23.9125, 24.0539, 24.17, 24.2642, 24.3382, 24.3931]
cp_ff = [17.7162, 15.3011, 13.2689, 11.6154, 10.3312, 9.39462, 8.76174]

[[point]]
corner = "sf"
temp_c = 70.0
vdd_v = 1.8
n = 1.21542
ispec_na_per_square = 233.741
vt0_v = 0.546527
source_v = [0.74675, 0.735985, 0.71604, 0.697536, 0.677136, 0.648482, 0.626081, 0.60329, 0.572692, 0.549194, 0.525345]
channel_pa = [0.253947, 0.353946, 0.653944, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09564, 1.09719, 1.10029, 1.10347, 1.10742, 1.11402, 1.12034, 1.12817, 1.14166, 1.155, 1.17173]
division = [197.862, 378.059, 708.151, 1283.35, 2203.42, 3491.18, 4993.76]
division_high = [200.124, 386.187, 736.998, 1381.01, 2507.02, 4317.4, 6869.64]
ladder_gm_id = [23.7401, 23.9126, 24.054, 24.17, 24.2642, 24.3382, 24.3932]
cp_ff = [17.5759, 15.1754, 13.1574, 11.5168, 10.2436, 9.31555, 8.6887]

[[point]]
corner = "sf"
temp_c = 70.0
vdd_v = 1.98
n = 1.21417
ispec_na_per_square = 231.055
vt0_v = 0.545371
source_v = [0.748012, 0.737237, 0.717275, 0.698755, 0.678336, 0.64966, 0.627242, 0.604434, 0.573817, 0.550307, 0.526447]
channel_pa = [0.253947, 0.353946, 0.653945, 1.15394, 2.15394, 5.15394, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09665, 1.09819, 1.10126, 1.10442, 1.10834, 1.1149, 1.12116, 1.12893, 1.1423, 1.15555, 1.17218]
division = [197.857, 378.049, 708.131, 1283.31, 2203.35, 3491.07, 4993.61]
division_high = [200.119, 386.176, 736.977, 1380.97, 2506.94, 4317.27, 6869.44]
ladder_gm_id = [23.7402, 23.9126, 24.054, 24.17, 24.2642, 24.3382, 24.3932]
cp_ff = [17.4411, 15.0548, 13.0506, 11.4225, 10.16, 9.24012, 8.61909]

[[point]]
corner = "sf"
temp_c = 100.0
vdd_v = 1.62
n = 1.21719
ispec_na_per_square = 269.133
vt0_v = 0.539422
source_v = [0.716564, 0.715065, 0.710914, 0.704917, 0.695292, 0.676133, 0.657282, 0.635747, 0.604701, 0.580009, 0.554592]
channel_pa = [2.31471, 2.41471, 2.71471, 3.21471, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10159, 1.10188, 1.10272, 1.10398, 1.10609, 1.11077, 1.11608, 1.12323, 1.13611, 1.1491, 1.16549]
division = [152.903, 242.88, 347.813, 447.244, 524.544, 575.854, 606.393]
division_high = [172.606, 297.798, 474.369, 682.836, 883.044, 1040.59, 1146.14]
ladder_gm_id = [21.8255, 21.9567, 22.0499, 22.1116, 22.1495, 22.1714, 22.1833]
cp_ff = [18.416, 16.7216, 15.547, 14.7994, 14.3576, 14.1108, 13.9778]

[[point]]
corner = "sf"
temp_c = 100.0
vdd_v = 1.8
n = 1.21582
ispec_na_per_square = 266.183
vt0_v = 0.538312
source_v = [0.717872, 0.716373, 0.712218, 0.706214, 0.696581, 0.677405, 0.658538, 0.636985, 0.605917, 0.58121, 0.555778]
channel_pa = [2.31471, 2.41471, 2.71471, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10263, 1.10292, 1.10375, 1.105, 1.1071, 1.11173, 1.117, 1.12409, 1.13687, 1.14978, 1.16608]
division = [152.899, 242.874, 347.804, 447.232, 524.531, 575.839, 606.378]
division_high = [172.601, 297.79, 474.356, 682.817, 883.02, 1040.56, 1146.11]
ladder_gm_id = [21.8256, 21.9568, 22.0499, 22.1116, 22.1496, 22.1714, 22.1833]
cp_ff = [18.2771, 16.5916, 15.424, 14.6811, 14.2422, 13.997, 13.8649]

[[point]]
corner = "sf"
temp_c = 100.0
vdd_v = 1.98
n = 1.21455
ispec_na_per_square = 263.22
vt0_v = 0.537168
source_v = [0.719136, 0.717635, 0.713477, 0.707468, 0.697827, 0.678635, 0.659753, 0.638185, 0.607096, 0.582374, 0.55693]
channel_pa = [2.31471, 2.41471, 2.71471, 3.21471, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10359, 1.10388, 1.10471, 1.10594, 1.10802, 1.11262, 1.11785, 1.12488, 1.13757, 1.15039, 1.16661]
division = [152.895, 242.868, 347.795, 447.221, 524.518, 575.825, 606.363]
division_high = [172.596, 297.782, 474.343, 682.799, 882.997, 1040.54, 1146.09]
ladder_gm_id = [21.8256, 21.9568, 22.0499, 22.1116, 22.1496, 22.1714, 22.1833]
cp_ff = [18.1433, 16.4668, 15.3058, 14.5675, 14.1315, 13.8878, 13.7566]

[[point]]
corner = "fs"
temp_c = 0
vdd_v = 1.62
n = 1.219
ispec_na_per_square = 167.324
vt0_v = 0.635663
source_v = [0.600978, 0.582933, 0.55899, 0.540808, 0.522556, 0.498303, 0.479837, 0.461243, 0.436405, 0.417356, 0.398008]
channel_pa = [0.100096, 0.200094, 0.500092, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.1054, 1.10832, 1.11269, 1.11653, 1.12101, 1.12829, 1.13524, 1.14392, 1.15904, 1.17414, 1.19318]
division = [218.175, 430.167, 846.794, 1665.83, 3276.25, 6442.85, 12668.7]
division_high = [217.858, 429.483, 845.48, 1663.56, 3272.79, 6438.82, 12667.9]
ladder_gm_id = [29.6335, 29.8562, 30.0385, 30.1903, 30.3194, 30.4315, 30.5308]
cp_ff = [20.2313, 17.4849, 15.0956, 13.0462, 11.3122, 9.86463, 8.6708]

[[point]]
corner = "fs"
temp_c = 0
vdd_v = 1.8
n = 1.21779
ispec_na_per_square = 165.231
vt0_v = 0.634467
source_v = [0.602076, 0.584015, 0.560052, 0.541854, 0.523588, 0.499316, 0.480839, 0.462233, 0.437382, 0.418325, 0.398972]
channel_pa = [0.100096, 0.200094, 0.500092, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10638, 1.10928, 1.11363, 1.11744, 1.12188, 1.1291, 1.13599, 1.14458, 1.15955, 1.17451, 1.19341]
division = [218.169, 430.155, 846.768, 1665.78, 3276.14, 6442.63, 12668.2]
division_high = [217.852, 429.47, 845.454, 1663.5, 3272.68, 6438.61, 12667.5]
ladder_gm_id = [29.6335, 29.8563, 30.0385, 30.1904, 30.3195, 30.4316, 30.5309]
cp_ff = [20.0746, 17.3446, 14.9722, 12.9394, 11.2209, 9.78764, 8.60642]

[[point]]
corner = "fs"
temp_c = 0
vdd_v = 1.98
n = 1.21666
ispec_na_per_square = 163.189
vt0_v = 0.633265
source_v = [0.603132, 0.585055, 0.561073, 0.542862, 0.524583, 0.500294, 0.481805, 0.463189, 0.438326, 0.419263, 0.399905]
channel_pa = [0.100096, 0.200094, 0.500092, 1.00009, 2.00009, 5.00009, 10.0001, 20.0001, 50.0001, 100.0, 200.0]
kappa = [1.10728, 1.11016, 1.11448, 1.11827, 1.12268, 1.12984, 1.13666, 1.14518, 1.16, 1.17483, 1.19358]
division = [218.163, 430.142, 846.743, 1665.73, 3276.04, 6442.44, 12667.8]
division_high = [217.846, 429.458, 845.429, 1663.45, 3272.58, 6438.4, 12667.1]
ladder_gm_id = [29.6336, 29.8563, 30.0386, 30.1904, 30.3195, 30.4316, 30.5309]
cp_ff = [19.9243, 17.2103, 14.8543, 12.8374, 11.134, 9.71436, 8.54522]

[[point]]
corner = "fs"
temp_c = 27.0
vdd_v = 1.62
n = 1.21972
ispec_na_per_square = 193.963
vt0_v = 0.626676
source_v = [0.647254, 0.627714, 0.601651, 0.581808, 0.56187, 0.535363, 0.515181, 0.494859, 0.467723, 0.446925, 0.425819]
channel_pa = [0.101462, 0.201461, 0.501459, 1.00146, 2.00145, 5.00145, 10.0014, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.09993, 1.10286, 1.10725, 1.11107, 1.1155, 1.12263, 1.12938, 1.13773, 1.15214, 1.16644, 1.18438]
division = [212.147, 416.47, 816.062, 1597.31, 3123.3, 6097.66, 11870.3]
division_high = [212.097, 416.369, 816.08, 1598.29, 3128.59, 6119.59, 11953.4]
ladder_gm_id = [27.0455, 27.2454, 27.4104, 27.5491, 27.668, 27.7719, 27.8644]
cp_ff = [19.5319, 16.8868, 14.593, 12.631, 10.9748, 9.5959, 8.46275]

[[point]]
corner = "fs"
temp_c = 27.0
vdd_v = 1.8
n = 1.21846
ispec_na_per_square = 191.704
vt0_v = 0.625524
source_v = [0.648422, 0.628865, 0.602778, 0.582917, 0.562963, 0.536435, 0.516237, 0.495902, 0.46875, 0.447942, 0.426828]
channel_pa = [0.101463, 0.20146, 0.501458, 1.00146, 2.00145, 5.00145, 10.0014, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.10096, 1.10387, 1.10823, 1.11203, 1.11642, 1.1235, 1.13018, 1.13846, 1.15275, 1.16693, 1.18476]
division = [212.141, 416.458, 816.038, 1597.26, 3123.2, 6097.45, 11869.8]
division_high = [212.091, 416.357, 816.056, 1598.24, 3128.49, 6119.39, 11953.0]
ladder_gm_id = [27.0455, 27.2454, 27.4104, 27.5492, 27.6681, 27.772, 27.8644]
cp_ff = [19.3854, 16.7559, 14.478, 12.5314, 10.8897, 9.52395, 8.40239]

[[point]]
corner = "fs"
temp_c = 27.0
vdd_v = 1.98
n = 1.21729
ispec_na_per_square = 189.478
vt0_v = 0.624359
source_v = [0.649546, 0.629972, 0.603863, 0.583987, 0.564017, 0.53747, 0.517258, 0.49691, 0.469744, 0.448927, 0.427805]
channel_pa = [0.101463, 0.201461, 0.501458, 1.00146, 2.00145, 5.00145, 10.0015, 20.0014, 50.0014, 100.001, 200.001]
kappa = [1.1019, 1.1048, 1.10913, 1.11291, 1.11727, 1.12429, 1.13092, 1.13913, 1.15329, 1.16736, 1.18507]
division = [212.135, 416.446, 816.014, 1597.22, 3123.1, 6097.27, 11869.4]
division_high = [212.085, 416.345, 816.032, 1598.2, 3128.39, 6119.2, 11952.6]
ladder_gm_id = [27.0456, 27.2454, 27.4105, 27.5492, 27.6681, 27.772, 27.8644]
cp_ff = [19.2446, 16.6303, 14.3679, 12.4362, 10.8085, 9.45537, 8.3449]

[[point]]
corner = "fs"
temp_c = 70.0
vdd_v = 1.62
n = 1.22089
ispec_na_per_square = 238.264
vt0_v = 0.613668
source_v = [0.691516, 0.680751, 0.660804, 0.642296, 0.621889, 0.593222, 0.570806, 0.547995, 0.517364, 0.493835, 0.469948]
channel_pa = [0.253942, 0.353941, 0.653938, 1.15394, 2.15393, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09565, 1.09726, 1.10046, 1.10375, 1.10784, 1.11466, 1.12118, 1.12924, 1.14308, 1.15672, 1.17377]
division = [200.187, 383.064, 718.494, 1303.42, 2238.73, 3545.28, 5064.08]
division_high = [202.419, 391.206, 747.686, 1402.9, 2549.16, 4391.02, 6981.56]
ladder_gm_id = [23.7403, 23.913, 24.0546, 24.1707, 24.2649, 24.3388, 24.3935]
cp_ff = [18.7636, 16.323, 14.2699, 12.6003, 11.3049, 10.3618, 9.72621]

[[point]]
corner = "fs"
temp_c = 70.0
vdd_v = 1.8
n = 1.21957
ispec_na_per_square = 235.698
vt0_v = 0.612557
source_v = [0.692766, 0.681991, 0.662025, 0.6435, 0.623074, 0.594382, 0.571948, 0.54912, 0.518468, 0.494925, 0.471026]
channel_pa = [0.253942, 0.353941, 0.653939, 1.15394, 2.15393, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.09672, 1.09831, 1.10149, 1.10476, 1.10882, 1.11559, 1.12206, 1.13005, 1.14379, 1.15734, 1.17431]
division = [200.181, 383.053, 718.473, 1303.38, 2238.66, 3545.18, 5063.93]
division_high = [202.414, 391.195, 747.665, 1402.86, 2549.08, 4390.88, 6981.33]
ladder_gm_id = [23.7404, 23.913, 24.0546, 24.1707, 24.2649, 24.3388, 24.3935]
cp_ff = [18.6293, 16.2026, 14.1631, 12.5058, 11.2208, 10.2858, 9.65601]

[[point]]
corner = "fs"
temp_c = 70.0
vdd_v = 1.98
n = 1.21834
ispec_na_per_square = 233.134
vt0_v = 0.611423
source_v = [0.693972, 0.683187, 0.663203, 0.644662, 0.62422, 0.595505, 0.573054, 0.55021, 0.519539, 0.495984, 0.472073]
channel_pa = [0.253943, 0.353942, 0.653939, 1.15394, 2.15393, 5.15393, 10.1539, 20.1539, 50.1539, 100.154, 200.154]
kappa = [1.0977, 1.09929, 1.10245, 1.1057, 1.10973, 1.11646, 1.12287, 1.1308, 1.14444, 1.1579, 1.17478]
division = [200.176, 383.042, 718.453, 1303.34, 2238.6, 3545.07, 5063.79]
division_high = [202.408, 391.184, 747.643, 1402.82, 2549.0, 4390.75, 6981.12]
ladder_gm_id = [23.7404, 23.9131, 24.0546, 24.1707, 24.2649, 24.3388, 24.3936]
cp_ff = [18.5, 16.0869, 14.0605, 12.4152, 11.1404, 10.2132, 9.58892]

[[point]]
corner = "fs"
temp_c = 100.0
vdd_v = 1.62
n = 1.22118
ispec_na_per_square = 270.243
vt0_v = 0.605465
source_v = [0.662534, 0.661034, 0.656878, 0.650872, 0.641235, 0.622049, 0.60317, 0.5816, 0.5505, 0.525761, 0.50029]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10297, 1.10327, 1.10413, 1.10542, 1.10758, 1.11237, 1.1178, 1.12509, 1.13822, 1.15142, 1.16804]
division = [154.373, 245.198, 350.881, 450.684, 527.976, 579.089, 609.412]
division_high = [174.342, 300.939, 479.281, 689.287, 890.205, 1047.63, 1152.67]
ladder_gm_id = [21.8254, 21.9566, 22.0496, 22.1111, 22.1488, 22.1705, 22.1823]
cp_ff = [19.4787, 17.7699, 16.5875, 15.8366, 15.394, 15.1471, 15.0144]

[[point]]
corner = "fs"
temp_c = 100.0
vdd_v = 1.8
n = 1.21983
ispec_na_per_square = 267.453
vt0_v = 0.60437
source_v = [0.663781, 0.66228, 0.65812, 0.652109, 0.642463, 0.62326, 0.604365, 0.582779, 0.551656, 0.526901, 0.501416]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10399, 1.10429, 1.10514, 1.10641, 1.10857, 1.11332, 1.1187, 1.12594, 1.13898, 1.1521, 1.16865]
division = [154.369, 245.192, 350.872, 450.673, 527.962, 579.074, 609.397]
division_high = [174.338, 300.931, 479.268, 689.268, 890.181, 1047.6, 1152.64]
ladder_gm_id = [21.8254, 21.9566, 22.0496, 22.1111, 22.1489, 22.1705, 22.1823]
cp_ff = [19.3455, 17.6452, 16.4695, 15.723, 15.2831, 15.0378, 14.906]

[[point]]
corner = "fs"
temp_c = 100.0
vdd_v = 1.98
n = 1.21857
ispec_na_per_square = 264.642
vt0_v = 0.603247
source_v = [0.664988, 0.663485, 0.659322, 0.653306, 0.643652, 0.624434, 0.605524, 0.583922, 0.552779, 0.52801, 0.502511]
channel_pa = [2.3147, 2.4147, 2.7147, 3.2147, 4.2147, 7.2147, 12.2147, 22.2147, 52.2147, 102.215, 202.215]
kappa = [1.10493, 1.10523, 1.10608, 1.10734, 1.10948, 1.1142, 1.11954, 1.12673, 1.13967, 1.15272, 1.1692]
division = [154.365, 245.186, 350.863, 450.662, 527.949, 579.06, 609.383]
division_high = [174.333, 300.923, 479.255, 689.25, 890.157, 1047.57, 1152.61]
ladder_gm_id = [21.8255, 21.9567, 22.0497, 22.1112, 22.1489, 22.1705, 22.1823]
cp_ff = [19.2171, 17.5252, 16.3558, 15.6137, 15.1765, 14.9327, 14.8017]
