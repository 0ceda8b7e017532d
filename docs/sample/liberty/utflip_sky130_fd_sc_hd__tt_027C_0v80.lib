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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_leakage_power : 8.940522e-05;
        utflip_qcrit_min_0to1_fc : 3.84375;
        utflip_qcrit_min_1to0_fc : 2.859375;
        leakage_power () {
            value : 6.821332e-05;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 8.826394e-05;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0001043205;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 9.699307e-05;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 7.284815e-05;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0001143372;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 7.80551e-05;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 9.221044e-05;
            when : "CLK&D&Q";
        }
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
            capacitance : 0.001496926;
            rise_capacitance : 0.001496926;
            fall_capacitance : 0.001323252;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    values("14.83846, 14.68076, 373.1691");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    values("33.97381, 33.96425, 373.1691");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001548576;
            rise_capacitance : 0.001548576;
            fall_capacitance : 0.001310662;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    index_2("0.09263901, 30.78571, 213.2395");
                    values("5.780366, 25.82246, 114.9018", \
                        "5.353154, 25.38617, 114.7151", \
                        "-68.53129, -49.52873, 35.1581");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    index_2("0.09263901, 30.78571, 213.2395");
                    values("23.34727, 44.81479, 169.406", \
                        "22.99221, 44.41794, 169.0265", \
                        "-89.50368, -64.8759, 58.05877");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    index_2("0.09263901, 30.78571, 213.2395");
                    values("-0.7983846, -19.40972, -92.32414", \
                        "-0.384253, -18.96978, -91.7884", \
                        "75.39006, 57.72082, -17.62953");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.09263901, 0.6416709, 213.2395");
                    index_2("0.09263901, 30.78571, 213.2395");
                    values("-2.296284, -23.05082, -108.5612", \
                        "-1.894915, -22.65691, -108.4074", \
                        "97.6032, 74.30066, -45.96738");
                }
            }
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
                    index_1("0.09263901, 13.74463, 26.20028, 49.94348, 95.20321, 154.4476, 213.2395");
                    index_2("0.0005, 0.001788139, 0.004023324, 0.01814013, 0.03237427, 0.05777763, 0.13");
                    values("22.18531, 23.35673, 25.40035, 38.06323, 50.79056, 73.50709, 138.0046", \
                        "32.02722, 33.20214, 35.22393, 47.88315, 60.62002, 83.32501, 147.8175", \
                        "40.19092, 41.36199, 43.37511, 56.02728, 68.7572, 91.46105, 155.9692", \
                        "54.31281, 55.48169, 57.49466, 70.13811, 82.86832, 105.5728, 170.0678", \
                        "78.71337, 79.87545, 81.88833, 94.52937, 107.2563, 129.9529, 194.4516", \
                        "107.8209, 108.9925, 111.006, 123.6443, 136.3673, 159.0645, 223.5541", \
                        "134.8059, 135.9756, 137.9888, 150.6314, 163.36, 186.055, 250.5434");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 13.74463, 26.20028, 49.94348, 95.20321, 154.4476, 213.2395");
                    index_2("0.0005, 0.001788139, 0.004023324, 0.01814013, 0.03237427, 0.05777763, 0.13");
                    values("23.43975, 23.85399, 24.32715, 25.87696, 26.93367, 28.6328, 33.28891", \
                        "32.76745, 33.18335, 33.66528, 35.22759, 36.29043, 37.99175, 42.66292", \
                        "40.80308, 41.22057, 41.70143, 43.26009, 44.3197, 46.01749, 50.71037", \
                        "54.82738, 55.24657, 55.72851, 57.28741, 58.34549, 60.04473, 64.7187", \
                        "79.11868, 79.53711, 80.01835, 81.58017, 82.63917, 84.33182, 89.01244", \
                        "108.1127, 108.5333, 109.0147, 110.5776, 111.6405, 113.3364, 118.009", \
                        "134.9554, 135.3758, 135.8569, 137.4205, 138.4834, 140.1905, 144.8487");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 13.74463, 26.20028, 49.94348, 95.20321, 154.4476, 213.2395");
                    index_2("0.0005, 0.001788139, 0.004023324, 0.01814013, 0.03237427, 0.05777763, 0.13");
                    values("2.758832, 4.455412, 7.435246, 26.37934, 45.50446, 79.6389, 176.6849", \
                        "2.759694, 4.455471, 7.435323, 26.37941, 45.50443, 79.63885, 176.6849", \
                        "2.76086, 4.455733, 7.435076, 26.37938, 45.50441, 79.63893, 176.6849", \
                        "2.761541, 4.456704, 7.435151, 26.37928, 45.50435, 79.63881, 176.6849", \
                        "2.762225, 4.457138, 7.434922, 26.37903, 45.5042, 79.63887, 176.6849", \
                        "2.762457, 4.457243, 7.435063, 26.37889, 45.50434, 79.63862, 176.6848", \
                        "2.761963, 4.457539, 7.435199, 26.37895, 45.50409, 79.63868, 176.6849");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 13.74463, 26.20028, 49.94348, 95.20321, 154.4476, 213.2395");
                    index_2("0.0005, 0.001788139, 0.004023324, 0.01814013, 0.03237427, 0.05777763, 0.13");
                    values("1.52133, 1.691835, 1.894465, 2.863601, 3.941272, 6.09298, 12.68944", \
                        "1.524892, 1.696144, 1.894895, 2.863004, 3.942847, 6.094568, 12.68933", \
                        "1.529584, 1.70038, 1.897223, 2.863324, 3.942475, 6.092584, 12.69062", \
                        "1.53461, 1.706344, 1.903416, 2.86478, 3.943374, 6.094872, 12.68941", \
                        "1.537348, 1.709904, 1.907268, 2.87032, 3.947389, 6.095379, 12.69013", \
                        "1.539872, 1.712283, 1.91002, 2.873994, 3.948418, 6.100446, 12.68881", \
                        "1.540648, 1.71398, 1.910301, 2.871274, 3.948604, 6.106042, 12.68912");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 1.941086e-05;
        leakage_power () {
            value : 3.641254e-05;
            when : "!A";
        }
        leakage_power () {
            value : 2.409184e-06;
            when : "A";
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
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001736754;
            rise_capacitance : 0.001736754;
            fall_capacitance : 0.00160553;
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
                    index_1("0.09263901, 1.040979, 1.984334, 6.13645, 16.15014, 58.68431, 213.2395");
                    index_2("0.0005, 0.003583217, 0.008062258, 0.01814013, 0.02883288, 0.05145739, 0.13");
                    values("2.377799, 5.167818, 9.177311, 18.17846, 27.72361, 47.91651, 118.0126", \
                        "2.957806, 5.770581, 9.800266, 18.819, 28.37076, 48.56887, 118.6697", \
                        "3.59411, 6.402566, 10.43479, 19.46109, 29.01768, 49.22082, 119.325", \
                        "6.466667, 9.262268, 13.28934, 22.31845, 31.8818, 52.09585, 122.2154", \
                        "13.47083, 16.24139, 20.25881, 29.28002, 38.84121, 59.05757, 129.1907", \
                        "38.86686, 45.31825, 50.0243, 59.00421, 68.54973, 88.75223, 158.8778", \
                        "107.5669, 129.5977, 145.6821, 164.8716, 176.8132, 196.9197, 266.9464");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 1.040979, 1.984334, 6.13645, 16.15014, 58.68431, 213.2395");
                    index_2("0.0005, 0.003583217, 0.008062258, 0.01814013, 0.02883288, 0.05145739, 0.13");
                    values("0.2364543, 0.436985, 0.7263668, 1.376854, 2.066804, 3.526539, 8.593831", \
                        "0.8949056, 1.095545, 1.385096, 2.035517, 2.724972, 4.183888, 9.25062", \
                        "1.528552, 1.752133, 2.041032, 2.691168, 3.380723, 4.839836, 9.905501", \
                        "3.897205, 4.469866, 4.917336, 5.581174, 6.26885, 7.726672, 12.79194", \
                        "8.605339, 9.990542, 11.04067, 12.3651, 13.24389, 14.69866, 19.75445", \
                        "24.03988, 28.68788, 32.09906, 36.28015, 38.98062, 42.67035, 49.39798", \
                        "63.10254, 79.21415, 90.72195, 104.4959, 113.2102, 124.9022, 145.5196");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 1.040979, 1.984334, 6.13645, 16.15014, 58.68431, 213.2395");
                    index_2("0.0005, 0.003583217, 0.008062258, 0.01814013, 0.02883288, 0.05145739, 0.13");
                    values("2.658113, 6.801079, 12.81959, 26.36129, 40.72929, 71.13006, 176.6685", \
                        "2.658108, 6.801076, 12.81959, 26.36129, 40.72929, 71.13006, 176.6685", \
                        "2.658076, 6.80106, 12.81959, 26.36129, 40.72929, 71.13006, 176.6685", \
                        "2.657901, 6.800976, 12.81954, 26.36127, 40.72929, 71.13006, 176.6685", \
                        "3.229009, 6.809705, 12.81945, 26.3612, 40.72926, 71.13005, 176.6685", \
                        "10.55185, 11.74825, 14.9178, 26.47523, 40.72909, 71.12991, 176.6685", \
                        "36.40277, 40.80767, 43.12196, 45.35878, 51.69958, 74.17987, 176.6683");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 1.040979, 1.984334, 6.13645, 16.15014, 58.68431, 213.2395");
                    index_2("0.0005, 0.003583217, 0.008062258, 0.01814013, 0.02883288, 0.05145739, 0.13");
                    values("0.1852795, 0.4740877, 0.8936864, 1.83776, 2.839498, 4.958881, 12.31683", \
                        "0.2000111, 0.4740898, 0.8936898, 1.837761, 2.839496, 4.958951, 12.31678", \
                        "0.2994052, 0.5029676, 0.8938473, 1.837762, 2.839503, 4.958963, 12.31679", \
                        "0.8593218, 1.046072, 1.222528, 1.919581, 2.844736, 4.95895, 12.3168", \
                        "2.17708, 2.550981, 2.803171, 3.115832, 3.601613, 5.19414, 12.3168", \
                        "7.705747, 8.64134, 9.2557, 9.986943, 10.46669, 11.15583, 14.5246", \
                        "27.8841, 30.09766, 31.53142, 33.25466, 34.39562, 36.02363, 39.24509");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        cell_leakage_power : 2.367412e-05;
        leakage_power () {
            value : 2.366891e-05;
            when : "!A";
        }
        leakage_power () {
            value : 2.367932e-05;
            when : "A";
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
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001794735;
            rise_capacitance : 0.001794735;
            fall_capacitance : 0.001439036;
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
                    index_1("0.09263901, 8.472344, 18.97665, 36.17366, 68.95491, 131.4432, 213.2395");
                    index_2("0.0005, 0.002114946, 0.00574, 0.01394265, 0.02712816, 0.0589759, 0.1027");
                    values("2.899499, 4.464205, 7.884524, 15.53267, 27.80448, 57.45234, 98.16438", \
                        "8.531839, 10.07636, 13.49182, 21.16943, 33.47884, 63.16997, 103.9089", \
                        "14.73001, 16.26592, 19.6682, 27.33786, 39.64403, 69.33468, 110.0753", \
                        "23.73445, 25.26678, 28.66189, 36.30952, 48.60479, 78.28765, 119.0278", \
                        "38.97897, 40.5178, 43.90157, 51.53198, 63.79687, 93.45503, 134.1835", \
                        "64.38705, 66.05689, 69.45098, 77.05351, 89.28535, 118.8866, 159.5806", \
                        "93.47104, 95.53618, 99.08253, 106.6734, 118.8699, 148.4106, 189.0517");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 8.472344, 18.97665, 36.17366, 68.95491, 131.4432, 213.2395");
                    index_2("0.0005, 0.002114946, 0.00574, 0.01394265, 0.02712816, 0.0589759, 0.1027");
                    values("6.433666, 6.793893, 7.311253, 8.150314, 9.322183, 12.06168, 15.81002", \
                        "12.11907, 12.47771, 12.99687, 13.83863, 15.01258, 17.75257, 21.49899", \
                        "19.44307, 19.80517, 20.32729, 21.17072, 22.34485, 25.0861, 28.83412", \
                        "31.49852, 31.86418, 32.38856, 33.23382, 34.41079, 37.15217, 40.90056", \
                        "53.43306, 53.98732, 54.69697, 55.67048, 56.88402, 59.6119, 63.34285", \
                        "89.78741, 90.79067, 92.02313, 93.52058, 95.02498, 97.87741, 101.6061", \
                        "131.3593, 132.9302, 134.8275, 137.0602, 139.1111, 142.356, 146.1413");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 8.472344, 18.97665, 36.17366, 68.95491, 131.4432, 213.2395");
                    index_2("0.0005, 0.002114946, 0.00574, 0.01394265, 0.02712816, 0.0589759, 0.1027");
                    values("2.41837, 4.618816, 9.558961, 20.73777, 38.7077, 82.1113, 141.7007", \
                        "2.418645, 4.618976, 9.558999, 20.73776, 38.70769, 82.1113, 141.7007", \
                        "2.457139, 4.635507, 9.561459, 20.73776, 38.7077, 82.1113, 141.7007", \
                        "2.562448, 4.714058, 9.604739, 20.74927, 38.7077, 82.11131, 141.7007", \
                        "2.876091, 4.916438, 9.740366, 20.82359, 38.73939, 82.11143, 141.7006", \
                        "3.85471, 5.566656, 10.10499, 21.04739, 38.87965, 82.16351, 141.7124", \
                        "5.523671, 6.870148, 10.86501, 21.43997, 39.14132, 82.29847, 141.7741");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 8.472344, 18.97665, 36.17366, 68.95491, 131.4432, 213.2395");
                    index_2("0.0005, 0.002114946, 0.00574, 0.01394265, 0.02712816, 0.0589759, 0.1027");
                    values("1.072662, 1.261418, 1.620985, 2.474999, 3.988373, 7.875472, 13.31559", \
                        "1.0755, 1.265768, 1.623514, 2.475154, 3.988271, 7.875575, 13.31586", \
                        "1.083032, 1.27225, 1.627557, 2.47657, 3.988655, 7.875641, 13.31594", \
                        "1.097772, 1.282944, 1.633781, 2.479126, 3.989473, 7.875687, 13.31565", \
                        "1.811654, 1.962155, 2.210763, 2.863466, 4.194778, 7.931695, 13.32503", \
                        "3.4446, 3.657697, 3.924143, 4.3926, 5.363981, 8.584176, 13.69855", \
                        "5.547712, 5.833544, 6.169211, 6.624086, 7.339842, 9.898177, 14.52065");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 1.921562e-05;
        leakage_power () {
            value : 7.700438e-06;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.64108e-05;
            when : "!A&B";
        }
        leakage_power () {
            value : 2.904933e-05;
            when : "A&!B";
        }
        leakage_power () {
            value : 3.7019e-06;
            when : "A&B";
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
        pin ("A") {
            direction : "input";
            clock : "false";
            capacitance : 0.001674218;
            rise_capacitance : 0.001674218;
            fall_capacitance : 0.001626575;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            clock : "false";
            capacitance : 0.001766271;
            rise_capacitance : 0.001766271;
            fall_capacitance : 0.001642055;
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
                    index_1("0.09263901, 2.331621, 8.472344, 18.97665, 49.94348, 95.20321, 213.2395");
                    index_2("0.0005, 0.002531263, 0.007180335, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("2.775567, 4.618076, 8.785678, 20.56581, 31.28313, 48.3154, 118.4117", \
                        "4.211964, 6.072766, 10.27616, 22.09779, 32.82741, 49.86883, 119.9752", \
                        "8.464595, 10.30847, 14.49701, 26.32341, 37.06529, 54.11993, 124.2483", \
                        "15.81509, 17.63913, 21.81191, 33.62296, 44.36233, 61.41997, 131.565", \
                        "35.1523, 38.79781, 43.47678, 55.2481, 65.9742, 83.02183, 153.1648", \
                        "59.12793, 65.94249, 74.33329, 86.92589, 97.62852, 114.6587, 184.7789", \
                        "111.5681, 126.1738, 144.331, 168.3049, 180.3294, 197.2846, 267.3176");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 2.331621, 8.472344, 18.97665, 49.94348, 95.20321, 213.2395");
                    index_2("0.0005, 0.002531263, 0.007180335, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("0.5866288, 0.9224999, 1.688331, 3.85824, 5.833325, 8.972415, 21.89193", \
                        "1.993916, 2.331437, 3.098982, 5.269948, 7.244582, 10.38331, 23.30206", \
                        "5.451044, 6.083074, 7.01431, 9.165164, 11.13558, 14.27142, 27.18712", \
                        "10.3511, 11.54961, 13.20401, 15.88129, 17.82468, 20.94325, 33.84109", \
                        "22.21868, 24.99577, 28.62483, 33.99875, 37.07787, 40.74521, 53.51856", \
                        "36.54689, 41.56658, 47.94802, 57.00769, 61.97915, 67.67972, 82.45139", \
                        "66.49545, 77.26366, 90.61207, 108.8252, 118.4229, 129.0584, 154.4773");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 2.331621, 8.472344, 18.97665, 49.94348, 95.20321, 213.2395");
                    index_2("0.0005, 0.002531263, 0.007180335, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("3.16455, 5.894052, 12.14107, 29.86174, 45.99434, 71.63648, 177.1749", \
                        "3.164525, 5.894037, 12.14107, 29.86174, 45.99434, 71.63645, 177.1749", \
                        "3.164823, 5.893795, 12.14095, 29.86172, 45.99436, 71.63646, 177.1749", \
                        "3.858679, 6.040914, 12.14077, 29.8616, 45.9943, 71.63645, 177.1749", \
                        "9.132552, 9.852724, 13.50221, 29.86126, 45.99397, 71.63631, 177.1748", \
                        "17.20182, 18.46781, 19.83082, 31.37618, 46.09065, 71.63599, 177.1748", \
                        "37.14369, 40.06756, 42.84028, 46.38626, 54.92131, 74.59564, 177.1747");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 2.331621, 8.472344, 18.97665, 49.94348, 95.20321, 213.2395");
                    index_2("0.0005, 0.002531263, 0.007180335, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("0.519819, 0.9630694, 1.97749, 4.854967, 7.474645, 11.63846, 28.7753", \
                        "0.5592251, 0.9663835, 1.977474, 4.854977, 7.474564, 11.63834, 28.77564", \
                        "1.35646, 1.647425, 2.277488, 4.86034, 7.474605, 11.6385, 28.77564", \
                        "2.760679, 3.19158, 3.82261, 5.531001, 7.71058, 11.64677, 28.77556", \
                        "6.821409, 7.562986, 8.548681, 10.25152, 11.44314, 13.88964, 28.85142", \
                        "12.73011, 13.8107, 15.18542, 17.41607, 18.88742, 20.85689, 31.50823", \
                        "28.16719, 29.92362, 32.03689, 35.27931, 37.31682, 39.94683, 48.14596");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.09263901, 3.219173, 6.13645, 16.15014, 30.78571, 81.02302, 213.2395");
                    index_2("0.0005, 0.002842164, 0.008062258, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("3.328658, 5.468041, 10.17595, 21.2071, 31.94616, 49.00127, 119.1421", \
                        "5.408025, 7.563256, 12.29375, 23.34743, 34.09402, 51.15386, 121.3011", \
                        "7.426309, 9.578338, 14.308, 25.36644, 36.11786, 53.18199, 123.3347", \
                        "14.41146, 16.55431, 21.27615, 32.33116, 43.08539, 60.15528, 130.3216", \
                        "24.53178, 26.79333, 31.49948, 42.5451, 53.29618, 70.36526, 140.537", \
                        "54.46268, 59.88637, 66.66407, 77.68261, 88.4161, 105.4721, 175.6319", \
                        "118.2383, 131.6955, 148.7651, 169.2637, 181.0344, 198.0162, 268.0945");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.09263901, 3.219173, 6.13645, 16.15014, 30.78571, 81.02302, 213.2395");
                    index_2("0.0005, 0.002842164, 0.008062258, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("0.653691, 1.039661, 1.898379, 3.921414, 5.895994, 9.035136, 21.95471", \
                        "2.809562, 3.199856, 4.061609, 6.087314, 8.061888, 11.20052, 24.11949", \
                        "4.726914, 5.180105, 6.047751, 8.07665, 10.05241, 13.19146, 26.11028", \
                        "10.45696, 11.42984, 12.75569, 14.87621, 16.86116, 20.00656, 32.93224", \
                        "17.6844, 19.43225, 21.69993, 24.70259, 26.77425, 29.93986, 42.88652", \
                        "38.32618, 42.64757, 48.11161, 54.86487, 58.89382, 63.48299, 76.97236", \
                        "80.77803, 91.6618, 105.1604, 121.4963, 130.9603, 141.2292, 164.7314");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.09263901, 3.219173, 6.13645, 16.15014, 30.78571, 81.02302, 213.2395");
                    index_2("0.0005, 0.002842164, 0.008062258, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("3.494362, 6.669285, 13.71633, 30.29098, 46.44597, 72.11197, 177.7007", \
                        "3.494395, 6.669237, 13.71632, 30.291, 46.44591, 72.11158, 177.6998", \
                        "3.494361, 6.669209, 13.71631, 30.291, 46.44589, 72.11158, 177.6998", \
                        "3.61687, 6.669035, 13.71625, 30.29097, 46.44589, 72.1116, 177.6998", \
                        "5.030105, 7.275599, 13.72081, 30.29089, 46.44584, 72.11154, 177.6998", \
                        "12.94759, 14.72725, 17.70307, 30.7975, 46.44569, 72.11142, 177.6997", \
                        "32.8913, 37.58826, 41.5377, 45.78065, 54.80821, 74.83029, 177.6993");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.09263901, 3.219173, 6.13645, 16.15014, 30.78571, 81.02302, 213.2395");
                    index_2("0.0005, 0.002842164, 0.008062258, 0.02036818, 0.03237427, 0.05145739, 0.13");
                    values("0.5198256, 1.030904, 2.169921, 4.854968, 7.474649, 11.63833, 28.77538", \
                        "0.5383017, 1.030992, 2.169907, 4.854946, 7.474681, 11.6385, 28.77555", \
                        "0.7362202, 1.128205, 2.174515, 4.854979, 7.474568, 11.63831, 28.77552", \
                        "1.65608, 2.115499, 2.820548, 4.976549, 7.476825, 11.63841, 28.77559", \
                        "3.022435, 3.723786, 4.551566, 6.056645, 8.023621, 11.74135, 28.77564", \
                        "7.642959, 9.160222, 10.68275, 12.40631, 13.66427, 15.68377, 29.25231", \
                        "19.79648, 23.08281, 26.27622, 29.44776, 31.19455, 33.26926, 40.82932");
                }
            }
        }
    }
}
