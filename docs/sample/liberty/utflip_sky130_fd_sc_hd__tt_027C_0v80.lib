library ("utflip_sky130_fd_sc_hd__tt_027C_0v80") {
    define(utflip_netlist, library, string);
    define(violation_delay_degrade_pct, timing, string);
    define(utflip_qcrit_min_0to1_fc, cell, float);
    define(utflip_qcrit_min_1to0_fc, cell, float);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    utflip_netlist : "extracted";
    nom_process : 1;
    nom_temperature : 27;
    nom_voltage : 0.8;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_operating_conditions : "tt_027C_0v80";
    operating_conditions ("tt_027C_0v80") {
        process : 1;
        temperature : 27;
        voltage : 0.8;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 0.8);
    voltage_map("VPWR", 0.8);
    lu_table_template ("constraint_5_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        utflip_qcrit_min_0to1_fc : 3.84375;
        utflip_qcrit_min_1to0_fc : 2.859375;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00135463;
            rise_capacitance : 0.00135463;
            fall_capacitance : 0.001303201;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_5_0_1") {
                    index_1("0.09263901, 1.134592, 3.970657, 7.428032, 13.89585");
                    values("15.02682, 14.79818, 16.1163, 19.07104, 26.43765");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.09263901, 1.134592, 13.89585");
                    values("33.98264, 33.93321, 34.31948");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.00141525;
            rise_capacitance : 0.00141525;
            fall_capacitance : 0.001283932;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 0.3242028, 0.6064963, 1.134592, 2.122516, 3.970657, 13.89585");
                    index_2("0.0005, 0.001005972, 0.002023961, 0.002870847, 0.004072096, 0.005775985, 0.008192833");
                    values("22.18531, 22.64747, 23.56995, 24.33363, 25.44416, 26.97378, 29.14078", \
                        "22.34618, 22.80842, 23.73097, 24.49459, 25.60969, 27.13926, 29.30615", \
                        "22.54601, 23.00819, 23.9306, 24.69431, 25.80964, 27.33913, 29.50566", \
                        "22.9289, 23.3913, 24.31383, 25.07753, 26.15789, 27.71945, 29.88609", \
                        "23.66078, 24.12293, 25.04547, 25.80918, 26.88959, 28.44515, 30.61184", \
                        "25.03848, 25.50067, 26.42331, 27.18701, 28.26745, 29.79699, 31.98242", \
                        "32.1319, 32.5954, 33.52323, 34.28679, 35.37224, 36.9017, 39.07503");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 0.3242028, 0.6064963, 1.134592, 2.122516, 3.970657, 13.89585");
                    index_2("0.0005, 0.001005972, 0.002023961, 0.002870847, 0.004072096, 0.005775985, 0.008192833");
                    values("23.43975, 23.62313, 23.91481, 24.10979, 24.33582, 24.60666, 24.92371", \
                        "23.60204, 23.78539, 24.07703, 24.27208, 24.50852, 24.77975, 25.09748", \
                        "23.79554, 23.97893, 24.27066, 24.46573, 24.70081, 24.97353, 25.29163", \
                        "24.14914, 24.33263, 24.62444, 24.81949, 25.05142, 25.32824, 25.64657", \
                        "24.80602, 24.9896, 25.28158, 25.47667, 25.70867, 25.98633, 26.30465", \
                        "26.04485, 26.22861, 26.52081, 26.71606, 26.94807, 27.22057, 27.54433", \
                        "32.86959, 33.05357, 33.34704, 33.54256, 33.77612, 34.04885, 34.36853");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.3242028, 0.6064963, 1.134592, 2.122516, 3.970657, 13.89585");
                    index_2("0.0005, 0.001005972, 0.002023961, 0.002870847, 0.004072096, 0.005775985, 0.008192833");
                    values("2.758832, 3.421593, 4.768521, 5.896146, 7.50051, 9.781557, 13.0221", \
                        "2.759111, 3.421773, 4.768554, 5.896166, 7.500506, 9.781524, 13.02211", \
                        "2.759091, 3.421784, 4.768563, 5.896159, 7.500498, 9.781562, 13.02214", \
                        "2.759164, 3.421783, 4.768544, 5.896148, 7.5007, 9.781536, 13.02212", \
                        "2.759189, 3.421817, 4.768516, 5.896111, 7.500671, 9.781534, 13.02211", \
                        "2.759435, 3.421877, 4.768517, 5.896088, 7.500638, 9.781682, 13.02208", \
                        "2.759792, 3.421995, 4.768522, 5.89604, 7.500529, 9.781602, 13.02212");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.3242028, 0.6064963, 1.134592, 2.122516, 3.970657, 13.89585");
                    index_2("0.0005, 0.001005972, 0.002023961, 0.002870847, 0.004072096, 0.005775985, 0.008192833");
                    values("1.52133, 1.597508, 1.716572, 1.795883, 1.898198, 2.02162, 2.185404", \
                        "1.521925, 1.598069, 1.716998, 1.796408, 1.898167, 2.021744, 2.185423", \
                        "1.522081, 1.598274, 1.717266, 1.796569, 1.898638, 2.021956, 2.185268", \
                        "1.522673, 1.598853, 1.717866, 1.797282, 1.894664, 2.022109, 2.185855", \
                        "1.523294, 1.599631, 1.718581, 1.798002, 1.895361, 2.02264, 2.185831", \
                        "1.52446, 1.60077, 1.719725, 1.799126, 1.896389, 2.020067, 2.186274", \
                        "1.524993, 1.601375, 1.721465, 1.800813, 1.898638, 2.022073, 2.186672");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001679332;
            rise_capacitance : 0.001679332;
            fall_capacitance : 0.001584324;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 0.8295333, 1.551834, 2.122516, 3.970657, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005983601, 0.0008569349, 0.002517117, 0.003604862, 0.006178263, 0.008848133");
                    values("2.377799, 2.468407, 2.70561, 4.209536, 5.187133, 7.492519, 9.879758", \
                        "2.818712, 2.909971, 3.14913, 4.666554, 5.651507, 7.968946, 10.36397", \
                        "3.300202, 3.391346, 3.629697, 5.144986, 6.130181, 8.449866, 10.84767", \
                        "3.688514, 3.779528, 4.01754, 5.531054, 6.515715, 8.835356, 11.23387", \
                        "4.962205, 5.052692, 5.289827, 6.799617, 7.782778, 10.10045, 12.49862", \
                        "7.366765, 7.456654, 7.692488, 9.197443, 10.17877, 12.49364, 14.88998", \
                        "11.89016, 11.97886, 12.21215, 13.70806, 14.68635, 16.99697, 19.39081");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 0.8295333, 1.551834, 2.122516, 3.970657, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005983601, 0.0008569349, 0.002517117, 0.003604862, 0.006178263, 0.008848133");
                    values("0.2364543, 0.2428975, 0.2598428, 0.3678503, 0.4382897, 0.6046569, 0.7771151", \
                        "0.7477143, 0.7541975, 0.7711841, 0.8794174, 0.9499505, 1.116395, 1.288802", \
                        "1.24577, 1.253679, 1.273197, 1.381961, 1.452289, 1.618542, 1.79089", \
                        "1.616594, 1.627007, 1.652653, 1.779858, 1.84983, 2.015654, 2.187838", \
                        "2.719357, 2.737623, 2.782537, 3.002527, 3.109399, 3.304223, 3.47515", \
                        "4.5612, 4.593578, 4.673213, 5.059528, 5.245057, 5.579538, 5.840085", \
                        "7.615837, 7.673844, 7.816001, 8.501356, 8.827577, 9.410841, 9.86057");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.8295333, 1.551834, 2.122516, 3.970657, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005983601, 0.0008569349, 0.002517117, 0.003604862, 0.006178263, 0.008848133");
                    values("2.658113, 2.790268, 3.137715, 5.368514, 6.830119, 10.28802, 13.87555", \
                        "2.658111, 2.790266, 3.137714, 5.368515, 6.83012, 10.28802, 13.87555", \
                        "2.658093, 2.790245, 3.137697, 5.36851, 6.830118, 10.28802, 13.87555", \
                        "2.65807, 2.790218, 3.137675, 5.368501, 6.830112, 10.28802, 13.87555", \
                        "2.65799, 2.790133, 3.137586, 5.368454, 6.830078, 10.288, 13.87554", \
                        "2.657962, 2.790335, 3.137616, 5.368362, 6.830008, 10.28794, 13.87551", \
                        "2.997608, 3.098428, 3.374161, 5.384291, 6.829937, 10.28788, 13.87544");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.8295333, 1.551834, 2.122516, 3.970657, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005983601, 0.0008569349, 0.002517117, 0.003604862, 0.006178263, 0.008848133");
                    values("0.1852795, 0.1944914, 0.218705, 0.3742194, 0.4761279, 0.7171861, 0.9673109", \
                        "0.1893358, 0.1978386, 0.2205753, 0.374213, 0.4761263, 0.7171909, 0.9673154", \
                        "0.2452063, 0.2511575, 0.267613, 0.391757, 0.4834091, 0.717205, 0.9673324", \
                        "0.3184875, 0.3229106, 0.3342978, 0.4339589, 0.5139106, 0.7265334, 0.9675008", \
                        "0.5694611, 0.576414, 0.5932564, 0.6718677, 0.7144912, 0.8592739, 1.047994", \
                        "1.03089, 1.042018, 1.068607, 1.190558, 1.245731, 1.341454, 1.435982", \
                        "1.882269, 1.899795, 1.942334, 2.133943, 2.219094, 2.365202, 2.474511");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001516803;
            rise_capacitance : 0.001516803;
            fall_capacitance : 0.001396271;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 0.4434273, 1.551834, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0007167949, 0.00123036, 0.002111882, 0.003624992, 0.006222206, 0.008920091");
                    values("2.899499, 3.112766, 3.613316, 4.46124, 5.897313, 8.335637, 10.85448", \
                        "3.140903, 3.353389, 3.852465, 4.698736, 6.135388, 8.579851, 11.10618", \
                        "3.887371, 4.09808, 4.593379, 5.435279, 6.868267, 9.312175, 11.84124", \
                        "6.548229, 6.758476, 7.251827, 8.091375, 9.521868, 11.96383, 14.49244", \
                        "7.864652, 8.074497, 8.567726, 9.406924, 10.83716, 13.27895, 15.80657", \
                        "9.585011, 9.794156, 10.28651, 11.12483, 12.55399, 14.99403, 17.52206", \
                        "11.83035, 12.03833, 12.52807, 13.36397, 14.79067, 17.22927, 19.7562");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 0.4434273, 1.551834, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0007167949, 0.00123036, 0.002111882, 0.003624992, 0.006222206, 0.008920091");
                    values("6.433666, 6.493278, 6.617326, 6.793395, 7.035938, 7.368036, 7.661664", \
                        "6.636323, 6.695341, 6.819252, 6.995879, 7.238907, 7.571232, 7.864801", \
                        "7.353776, 7.412703, 7.536418, 7.712945, 7.956046, 8.288561, 8.582316", \
                        "10.01015, 10.06878, 10.19219, 10.36825, 10.61099, 10.94413, 11.23863", \
                        "11.39392, 11.45256, 11.5759, 11.75204, 11.99493, 12.32829, 12.62289", \
                        "13.29223, 13.35099, 13.47444, 13.65075, 13.89397, 14.22768, 14.52261", \
                        "15.89501, 15.95468, 16.07869, 16.25572, 16.49868, 16.83265, 17.12776");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.4434273, 1.551834, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0007167949, 0.00123036, 0.002111882, 0.003624992, 0.006222206, 0.008920091");
                    values("2.41837, 2.713624, 3.413367, 4.614567, 6.676586, 10.2161, 13.89285", \
                        "2.418373, 2.713801, 3.413543, 4.61476, 6.676643, 10.21611, 13.89285", \
                        "2.418646, 2.713873, 3.413645, 4.61477, 6.676686, 10.21614, 13.89286", \
                        "2.418643, 2.71396, 3.413654, 4.614781, 6.676707, 10.21615, 13.89285", \
                        "2.418648, 2.713947, 3.413659, 4.61479, 6.676696, 10.21615, 13.89285", \
                        "2.419142, 2.714085, 3.413662, 4.614797, 6.676708, 10.21615, 13.89285", \
                        "2.43081, 2.724084, 3.420274, 4.617641, 6.676721, 10.21614, 13.89286");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 0.4434273, 1.551834, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0007167949, 0.00123036, 0.002111882, 0.003624992, 0.006222206, 0.008920091");
                    values("1.072662, 1.101754, 1.164597, 1.261182, 1.413457, 1.668786, 1.941304", \
                        "1.072622, 1.101819, 1.164695, 1.261169, 1.413194, 1.66834, 1.940866", \
                        "1.072689, 1.101848, 1.164784, 1.261262, 1.413218, 1.668003, 1.94037", \
                        "1.07364, 1.103055, 1.166392, 1.263319, 1.415267, 1.669551, 1.941279", \
                        "1.074777, 1.104255, 1.167782, 1.264758, 1.416602, 1.670546, 1.942043", \
                        "1.076726, 1.106319, 1.169826, 1.266783, 1.418389, 1.671828, 1.942849", \
                        "1.079578, 1.109086, 1.172496, 1.26919, 1.420397, 1.673301, 1.943992");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001621094;
            rise_capacitance : 0.001621094;
            fall_capacitance : 0.001601168;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            clock : "false";
            capacitance : 0.001738207;
            rise_capacitance : 0.001738207;
            fall_capacitance : 0.001626834;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 1.551834, 2.903064, 3.970657, 5.430853, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.002023961, 0.005775985, 0.006879075, 0.008192833");
                    values("2.775567, 2.863167, 2.967347, 4.160607, 7.529044, 8.516169, 9.691056", \
                        "3.685556, 3.774092, 3.879461, 5.087651, 8.488131, 9.481548, 10.66262", \
                        "4.602404, 4.690473, 4.795251, 5.998652, 9.397108, 10.39134, 11.57373", \
                        "5.337175, 5.425024, 5.529507, 6.73024, 10.12525, 11.11924, 12.30158", \
                        "6.348131, 6.435866, 6.54006, 7.738071, 11.12892, 12.12229, 13.30414", \
                        "7.736853, 7.824208, 7.928071, 9.123341, 12.50973, 13.50227, 14.68334", \
                        "12.25454, 12.34089, 12.44377, 13.63125, 17.00748, 17.99809, 19.17722");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 1.551834, 2.903064, 3.970657, 5.430853, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.002023961, 0.005775985, 0.006879075, 0.008192833");
                    values("0.5866288, 0.6024748, 0.621333, 0.8387777, 1.45714, 1.638748, 1.854993", \
                        "1.498994, 1.515056, 1.534173, 1.753645, 2.374175, 2.556073, 2.772552", \
                        "2.355981, 2.373077, 2.393003, 2.610626, 3.229522, 3.411248, 3.627611", \
                        "3.001635, 3.022634, 3.047044, 3.292524, 3.907648, 4.088906, 4.304905", \
                        "3.835626, 3.86184, 3.892289, 4.194671, 4.838556, 5.018763, 5.233776", \
                        "4.911305, 4.944555, 4.982985, 5.361427, 6.116537, 6.296109, 6.509051", \
                        "8.078127, 8.133081, 8.196496, 8.810936, 9.983906, 10.24927, 10.53827");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 1.551834, 2.903064, 3.970657, 5.430853, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.002023961, 0.005775985, 0.006879075, 0.008192833");
                    values("3.16455, 3.292825, 3.445639, 5.212302, 10.25389, 11.73612, 13.50143", \
                        "3.164547, 3.292802, 3.445617, 5.212257, 10.25389, 11.73612, 13.50141", \
                        "3.1645, 3.292738, 3.445562, 5.212241, 10.25389, 11.73613, 13.50144", \
                        "3.16443, 3.292672, 3.445486, 5.212198, 10.25389, 11.73612, 13.50141", \
                        "3.16434, 3.29272, 3.445486, 5.212127, 10.25388, 11.7361, 13.50142", \
                        "3.164628, 3.293153, 3.445953, 5.212104, 10.25382, 11.73608, 13.50139", \
                        "3.379211, 3.485889, 3.615076, 5.229576, 10.25373, 11.73597, 13.50127");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 1.551834, 2.903064, 3.970657, 5.430853, 7.428032, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.002023961, 0.005775985, 0.006879075, 0.008192833");
                    values("0.519819, 0.5406742, 0.5654896, 0.8523969, 1.671079, 1.911787, 2.198452", \
                        "0.5217037, 0.5418977, 0.5660919, 0.8523807, 1.671086, 1.911765, 2.198409", \
                        "0.6085555, 0.6244899, 0.6437012, 0.8857196, 1.671042, 1.911802, 2.198447", \
                        "0.7378205, 0.7499618, 0.7649592, 0.9680366, 1.687422, 1.917974, 2.199025", \
                        "0.9405331, 0.9540963, 0.9697754, 1.136338, 1.763052, 1.974421, 2.235717", \
                        "1.214396, 1.229964, 1.248074, 1.429079, 1.939278, 2.124333, 2.357945", \
                        "2.085688, 2.10735, 2.132101, 2.37407, 2.862194, 2.981089, 3.123206");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 2.903064, 3.970657, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.0008446602, 0.002410494, 0.00484978, 0.008192833");
                    values("3.328658, 3.416652, 3.521419, 3.646025, 5.075726, 7.28339, 10.29304", \
                        "5.190843, 5.27955, 5.385205, 5.510817, 6.951464, 9.172039, 12.19385", \
                        "5.926016, 6.014674, 6.120244, 6.245777, 7.685672, 9.906024, 12.92842", \
                        "6.936637, 7.025283, 7.130753, 7.25615, 8.695068, 10.91473, 13.93704", \
                        "8.32409, 8.41263, 8.517994, 8.643302, 10.08099, 12.29959, 15.32128", \
                        "10.22685, 10.31526, 10.42048, 10.54562, 11.98187, 14.19909, 17.21974", \
                        "12.83498, 12.92322, 13.02817, 13.15305, 14.58724, 16.80263, 19.82185");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 2.903064, 3.970657, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.0008446602, 0.002410494, 0.00484978, 0.008192833");
                    values("0.653691, 0.6694151, 0.6881675, 0.7105151, 0.968378, 1.369518, 1.918879", \
                        "2.594603, 2.610615, 2.629677, 2.652348, 2.91283, 3.316056, 3.867131", \
                        "3.319057, 3.335429, 3.354753, 3.377636, 3.639572, 4.043839, 4.595572", \
                        "4.278179, 4.298417, 4.322069, 4.349545, 4.630081, 5.036547, 5.589647", \
                        "5.527653, 5.553304, 5.583121, 5.617677, 5.962101, 6.390324, 6.946202", \
                        "7.148992, 7.182245, 7.220861, 7.265513, 7.702802, 8.221119, 8.79688", \
                        "9.244965, 9.288902, 9.339679, 9.398427, 9.966788, 10.62109, 11.30745");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 2.903064, 3.970657, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.0008446602, 0.002410494, 0.00484978, 0.008192833");
                    values("3.494362, 3.624211, 3.77878, 3.962783, 6.085087, 9.381973, 13.89234", \
                        "3.494399, 3.624218, 3.778798, 3.962805, 6.085153, 9.382037, 13.89231", \
                        "3.494391, 3.624216, 3.778794, 3.962801, 6.085152, 9.382038, 13.89232", \
                        "3.494379, 3.624194, 3.778775, 3.962783, 6.085143, 9.382033, 13.89231", \
                        "3.494345, 3.624165, 3.778745, 3.962757, 6.08513, 9.382027, 13.8923", \
                        "3.494161, 3.623996, 3.778614, 3.96266, 6.085101, 9.382, 13.8923", \
                        "3.530011, 3.653194, 3.800839, 3.977779, 6.085036, 9.381994, 13.89229");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 2.903064, 3.970657, 5.430853, 7.428032, 10.15967, 13.89585");
                    index_2("0.0005, 0.0005954894, 0.0007092152, 0.0008446602, 0.002410494, 0.00484978, 0.008192833");
                    values("0.5198256, 0.5406773, 0.5654876, 0.5950304, 0.9367281, 1.46896, 2.198439", \
                        "0.5287475, 0.5484491, 0.5720311, 0.6002342, 0.9367438, 1.469004, 2.198448", \
                        "0.5722712, 0.5901159, 0.6114533, 0.6371548, 0.9489752, 1.469023, 2.198415", \
                        "0.6752477, 0.6905142, 0.7088688, 0.7310338, 1.008005, 1.488474, 2.198497", \
                        "0.8500087, 0.8664676, 0.8855848, 0.9078213, 1.148296, 1.573193, 2.228467", \
                        "1.098116, 1.116907, 1.138575, 1.163609, 1.414138, 1.770334, 2.348776", \
                        "1.445171, 1.467535, 1.493235, 1.522664, 1.805442, 2.149187, 2.624675");
                }
            }
        }
    }
}
