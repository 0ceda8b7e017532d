library ("utflip_sky130_fd_sc_hd__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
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
        cell_leakage_power : 0.01526516;
        utflip_qcrit_min_0to1_fc : 33.75;
        utflip_qcrit_min_1to0_fc : 13.375;
        leakage_power () {
            value : 0.0165154;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01244208;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.01816528;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01393771;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.01236;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.01012568;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.02048195;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.01809315;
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
            capacitance : 0.001816991;
            rise_capacitance : 0.001816991;
            fall_capacitance : 0.001651732;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    values("0.1660593, 0.651685, 2.943972");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    values("0.2335622, 0.651685, 2.943972");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001758362;
            rise_capacitance : 0.001758362;
            fall_capacitance : 0.001565351;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    index_2("0.004039354, 0.0824335, 1.68227");
                    values("0.06819132, 0.09551693, 0.2560113", \
                        "0.003111823, 0.02990199, 0.1646146", \
                        "-0.007933428, 0.01727972, 0.1354631");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    index_2("0.004039354, 0.0824335, 1.68227");
                    values("0.1133351, 0.1468863, 0.7175682", \
                        "0.02303096, 0.05655499, 0.6197327", \
                        "-0.07085401, -0.03555072, 0.5175046");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    index_2("0.004039354, 0.0824335, 1.68227");
                    values("-0.03152649, -0.05883181, -0.1678077", \
                        "0.02088637, -0.005513647, -0.1093862", \
                        "0.02313688, -0.001168078, -0.1036854");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.004039354, 0.3723914, 1.68227");
                    index_2("0.004039354, 0.0824335, 1.68227");
                    values("-0.03876916, -0.07202123, -0.5566452", \
                        "0.04795667, 0.01274183, -0.4924272", \
                        "0.1322673, 0.09818022, -0.4104788");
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
                    index_1("0.004039354, 0.1545173, 0.2896345, 0.4787943, 0.791494, 1.153909, 1.68227");
                    index_2("0.0005, 0.001418331, 0.003583217, 0.009052502, 0.02036818, 0.04081539, 0.13");
                    values("0.2694798, 0.2776104, 0.2949796, 0.3367685, 0.4212013, 0.5724786, 1.229313", \
                        "0.3236714, 0.3318043, 0.3491763, 0.3907664, 0.4751984, 0.6264604, 1.283433", \
                        "0.3601938, 0.3683275, 0.3856993, 0.4272889, 0.5117177, 0.6629518, 1.319907", \
                        "0.3963892, 0.4045316, 0.4219073, 0.4634918, 0.5479178, 0.6991124, 1.356079", \
                        "0.4378853, 0.4460327, 0.4634332, 0.5050102, 0.5894292, 0.7406247, 1.397523", \
                        "0.4711174, 0.4792712, 0.4966685, 0.5382655, 0.6226815, 0.7738739, 1.430747", \
                        "0.5037131, 0.5118771, 0.5292749, 0.5708854, 0.6553158, 0.806511, 1.463378");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.1545173, 0.2896345, 0.4787943, 0.791494, 1.153909, 1.68227");
                    index_2("0.0005, 0.001418331, 0.003583217, 0.009052502, 0.02036818, 0.04081539, 0.13");
                    values("0.2848298, 0.2907621, 0.3019013, 0.3239917, 0.3628384, 0.4291103, 0.7155595", \
                        "0.3378274, 0.3437649, 0.3549072, 0.376985, 0.4158316, 0.4821419, 0.768696", \
                        "0.373208, 0.3791472, 0.3902931, 0.4123718, 0.4512188, 0.5175311, 0.8040954", \
                        "0.4078831, 0.4138233, 0.4249739, 0.4470539, 0.4859007, 0.5522101, 0.838787", \
                        "0.4474368, 0.4533813, 0.4645432, 0.4866305, 0.5254781, 0.5917865, 0.8783183", \
                        "0.4784682, 0.4844211, 0.4955852, 0.5176994, 0.5565447, 0.6228528, 0.9093603", \
                        "0.5075895, 0.5135443, 0.5247127, 0.54685, 0.585724, 0.6520289, 0.9385206");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.1545173, 0.2896345, 0.4787943, 0.791494, 1.153909, 1.68227");
                    index_2("0.0005, 0.001418331, 0.003583217, 0.009052502, 0.02036818, 0.04081539, 0.13");
                    values("0.02553992, 0.0341365, 0.05528492, 0.1113599, 0.2295539, 0.4437613, 1.378956", \
                        "0.02555426, 0.03415064, 0.0552918, 0.111362, 0.2295745, 0.4437652, 1.378959", \
                        "0.02557518, 0.03417008, 0.05529864, 0.1113649, 0.2295751, 0.4437608, 1.37896", \
                        "0.02562553, 0.03420393, 0.05531764, 0.1113761, 0.229578, 0.4437683, 1.378965", \
                        "0.02565728, 0.03423593, 0.05536068, 0.1113962, 0.2295828, 0.4437699, 1.378963", \
                        "0.0256958, 0.03428855, 0.05539236, 0.111417, 0.2295811, 0.4437664, 1.378965", \
                        "0.02576605, 0.03435023, 0.05541596, 0.1114532, 0.2296245, 0.4437691, 1.378965");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.1545173, 0.2896345, 0.4787943, 0.791494, 1.153909, 1.68227");
                    index_2("0.0005, 0.001418331, 0.003583217, 0.009052502, 0.02036818, 0.04081539, 0.13");
                    values("0.01823956, 0.02238984, 0.03129781, 0.0526398, 0.09724698, 0.1811362, 0.556691", \
                        "0.01824578, 0.02240469, 0.0313058, 0.05263721, 0.09724704, 0.1811346, 0.5566981", \
                        "0.0182739, 0.02242838, 0.03132499, 0.05264395, 0.09725219, 0.1811358, 0.5567054", \
                        "0.0182674, 0.0224663, 0.03133809, 0.05265719, 0.09725607, 0.1811396, 0.5567049", \
                        "0.01828666, 0.02244031, 0.03145306, 0.05269257, 0.09727596, 0.1811481, 0.5567033", \
                        "0.01828093, 0.02250599, 0.03139326, 0.05272883, 0.09731449, 0.1811632, 0.5566992", \
                        "0.01833648, 0.0225114, 0.03144233, 0.05283456, 0.0973614, 0.1811909, 0.5567115");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.001457984;
        leakage_power () {
            value : 0.0002049361;
            when : "!A";
        }
        leakage_power () {
            value : 0.002711031;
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
            capacitance : 0.002216836;
            rise_capacitance : 0.002216836;
            fall_capacitance : 0.002069305;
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
                    index_1("0.004039354, 0.01824769, 0.04397749, 0.1362707, 0.3284165, 0.6980282, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02311709, 0.04132872, 0.06785884, 0.1153121, 0.2101018, 0.4463794, 0.9778719", \
                        "0.0281587, 0.04656438, 0.07350634, 0.1213241, 0.216378, 0.452833, 0.9844186", \
                        "0.03973096, 0.05768028, 0.08457161, 0.1325684, 0.2278855, 0.4645836, 0.9962986", \
                        "0.07226158, 0.09882485, 0.1269783, 0.1746356, 0.2699746, 0.5070112, 1.039056", \
                        "0.1174039, 0.161233, 0.2061877, 0.2643723, 0.3594494, 0.5961785, 1.128372", \
                        "0.1815972, 0.2477981, 0.3168106, 0.4054029, 0.5305333, 0.7693557, 1.300958", \
                        "0.316868, 0.417979, 0.5282999, 0.673521, 0.8787298, 1.219125, 1.763483");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.01824769, 0.04397749, 0.1362707, 0.3284165, 0.6980282, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.01173593, 0.01950868, 0.03100816, 0.05167074, 0.09300744, 0.1960977, 0.4280216", \
                        "0.01661623, 0.02459476, 0.03622765, 0.05697189, 0.09835519, 0.2014684, 0.4334049", \
                        "0.02323082, 0.03395272, 0.04583794, 0.06664423, 0.1080814, 0.2112298, 0.4431683", \
                        "0.03295498, 0.05301141, 0.07388097, 0.1011131, 0.1432774, 0.2463867, 0.4783165", \
                        "0.03637798, 0.06917039, 0.1031597, 0.1471996, 0.2100263, 0.3201929, 0.5517699", \
                        "0.0254003, 0.07525159, 0.1270283, 0.1939625, 0.2888533, 0.4484741, 0.6940561", \
                        "-0.03533872, 0.04460387, 0.1285876, 0.2377343, 0.3924221, 0.6506186, 1.027746");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01824769, 0.04397749, 0.1362707, 0.3284165, 0.6980282, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02019339, 0.04476954, 0.08203917, 0.1493765, 0.2843054, 0.6209645, 1.378421", \
                        "0.02019355, 0.04476948, 0.08203883, 0.1493764, 0.2843044, 0.6209663, 1.378456", \
                        "0.02200371, 0.04477033, 0.0820405, 0.1493764, 0.2843045, 0.6209665, 1.378459", \
                        "0.03984843, 0.05789798, 0.08722023, 0.1496438, 0.2843055, 0.6209671, 1.378455", \
                        "0.06774259, 0.0953329, 0.1246958, 0.1722604, 0.2891949, 0.6209702, 1.378456", \
                        "0.1062115, 0.149551, 0.1927283, 0.249021, 0.3425084, 0.6309201, 1.378463", \
                        "0.1799814, 0.2508022, 0.3245397, 0.4165564, 0.5445847, 0.780842, 1.41249");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01824769, 0.04397749, 0.1362707, 0.3284165, 0.6980282, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.008078972, 0.01795994, 0.03296477, 0.06008011, 0.1144236, 0.2500111, 0.5550593", \
                        "0.008616171, 0.0179597, 0.03296459, 0.06008117, 0.1144236, 0.2500152, 0.5550988", \
                        "0.01374484, 0.02121422, 0.03393406, 0.06008182, 0.1144227, 0.2500128, 0.5550964", \
                        "0.02796593, 0.04016592, 0.05335043, 0.07252619, 0.1179673, 0.2500138, 0.5550969", \
                        "0.04997138, 0.06936921, 0.08949573, 0.1162985, 0.1564464, 0.2627495, 0.5550912", \
                        "0.08329299, 0.1126805, 0.1427148, 0.1817644, 0.2385904, 0.3395662, 0.5804044", \
                        "0.1544985, 0.2021604, 0.2509604, 0.3136448, 0.4027578, 0.5553988, 0.7907565");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        cell_leakage_power : 0.002756814;
        leakage_power () {
            value : 0.002756809;
            when : "!A";
        }
        leakage_power () {
            value : 0.00275682;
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
            capacitance : 0.002209248;
            rise_capacitance : 0.002209248;
            fall_capacitance : 0.001919504;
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
                    index_1("0.004039354, 0.06411423, 0.1362707, 0.2896345, 0.5429048, 1.017647, 1.68227");
                    index_2("0.0005, 0.002114946, 0.005137274, 0.009995574, 0.02173011, 0.03784059, 0.1027");
                    values("0.05164264, 0.06823485, 0.09738344, 0.1429675, 0.2519772, 0.4012563, 1.001797", \
                        "0.07254185, 0.08880457, 0.1179315, 0.1637637, 0.2731193, 0.4225552, 1.023213", \
                        "0.0900464, 0.1064792, 0.1356853, 0.181509, 0.291022, 0.440598, 1.04142", \
                        "0.1114603, 0.1281767, 0.1573011, 0.2033211, 0.3131165, 0.4627842, 1.063802", \
                        "0.1291838, 0.1469778, 0.1761937, 0.2219618, 0.3317939, 0.481889, 1.083011", \
                        "0.1386038, 0.1593823, 0.1896816, 0.2352813, 0.3447355, 0.4946674, 1.096419", \
                        "0.129472, 0.1544339, 0.187677, 0.2337185, 0.3428531, 0.4925848, 1.094361");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.06411423, 0.1362707, 0.2896345, 0.5429048, 1.017647, 1.68227");
                    index_2("0.0005, 0.002114946, 0.005137274, 0.009995574, 0.02173011, 0.03784059, 0.1027");
                    values("0.06660263, 0.07699144, 0.0924077, 0.1141221, 0.1635182, 0.2304426, 0.4994182", \
                        "0.09124065, 0.1015657, 0.1170102, 0.1387746, 0.1882168, 0.2551557, 0.5241463", \
                        "0.1237172, 0.1341484, 0.1497169, 0.1715929, 0.2211294, 0.2881142, 0.5571488", \
                        "0.1779497, 0.1899738, 0.2069431, 0.229882, 0.2801485, 0.3471351, 0.6161348", \
                        "0.2443775, 0.2588968, 0.2780176, 0.3023634, 0.3537202, 0.4214243, 0.6906569", \
                        "0.3393328, 0.3573042, 0.3803402, 0.407586, 0.460966, 0.5288295, 0.798927", \
                        "0.4471231, 0.468399, 0.4955734, 0.5268198, 0.5836063, 0.6522674, 0.921774");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.06411423, 0.1362707, 0.2896345, 0.5429048, 1.017647, 1.68227");
                    index_2("0.0005, 0.002114946, 0.005137274, 0.009995574, 0.02173011, 0.03784059, 0.1027");
                    values("0.0238642, 0.04478198, 0.08453658, 0.148658, 0.3035798, 0.5162704, 1.372547", \
                        "0.02402613, 0.04483896, 0.08454387, 0.1486602, 0.3035873, 0.5162836, 1.372576", \
                        "0.02534063, 0.04576327, 0.08496761, 0.1487426, 0.3035876, 0.5162829, 1.372578", \
                        "0.0279888, 0.04715599, 0.08577156, 0.149598, 0.3040704, 0.5163715, 1.37258", \
                        "0.03300753, 0.05032272, 0.08709496, 0.1500317, 0.3047508, 0.5171031, 1.372579", \
                        "0.04198923, 0.05769413, 0.09093555, 0.1514652, 0.3050804, 0.5177015, 1.37331", \
                        "0.05246602, 0.06851807, 0.09840942, 0.1549931, 0.3060007, 0.5181269, 1.373947");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.06411423, 0.1362707, 0.2896345, 0.5429048, 1.017647, 1.68227");
                    index_2("0.0005, 0.002114946, 0.005137274, 0.009995574, 0.02173011, 0.03784059, 0.1027");
                    values("0.01643251, 0.02524617, 0.04088165, 0.06599553, 0.1284664, 0.2160634, 0.5713896", \
                        "0.01651143, 0.02533147, 0.04093032, 0.06601409, 0.1284737, 0.2160948, 0.5714387", \
                        "0.01738808, 0.02591264, 0.04127497, 0.06618454, 0.1285169, 0.2161012, 0.5714388", \
                        "0.02237769, 0.03054919, 0.0452267, 0.0692982, 0.1299643, 0.2165214, 0.5714404", \
                        "0.02928726, 0.03768828, 0.0514057, 0.07399204, 0.1331693, 0.2188706, 0.5719269", \
                        "0.03887341, 0.04859308, 0.06239951, 0.08318473, 0.1382784, 0.221539, 0.5737947", \
                        "0.04867665, 0.05994191, 0.07508247, 0.09532007, 0.1464112, 0.2258091, 0.574954");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.001449916;
        leakage_power () {
            value : 1.757188e-05;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002048752;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001570775;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.005420138;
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
            capacitance : 0.002093842;
            rise_capacitance : 0.002093842;
            fall_capacitance : 0.002093358;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            clock : "false";
            capacitance : 0.00226497;
            rise_capacitance : 0.00226497;
            fall_capacitance : 0.002096006;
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
                    index_1("0.004039354, 0.03016522, 0.06411423, 0.1545173, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02696787, 0.04514881, 0.07168431, 0.1191463, 0.2139394, 0.4502222, 0.9817157", \
                        "0.03681487, 0.05541196, 0.08260387, 0.1306504, 0.2258771, 0.4624541, 0.9941074", \
                        "0.05206337, 0.07027768, 0.09738316, 0.1456289, 0.2411659, 0.4780323, 1.009835", \
                        "0.08284577, 0.1097447, 0.1387718, 0.1867132, 0.2823643, 0.5196284, 1.051737", \
                        "0.1345582, 0.1788677, 0.2257349, 0.287111, 0.3835233, 0.6206097, 1.153027", \
                        "0.2077018, 0.274673, 0.3466037, 0.4402687, 0.5733195, 0.8167459, 1.348637", \
                        "0.3314859, 0.4285518, 0.5363414, 0.6795538, 0.8832149, 1.222443, 1.766827");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.03016522, 0.06411423, 0.1545173, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02081543, 0.03366502, 0.05280415, 0.08722128, 0.1560828, 0.327826, 0.7141972", \
                        "0.02859486, 0.04189576, 0.06136718, 0.09601475, 0.1650235, 0.3368488, 0.7232662", \
                        "0.037494, 0.05344882, 0.0729625, 0.1077357, 0.1768661, 0.3487829, 0.7352288", \
                        "0.04934926, 0.07447047, 0.1020353, 0.1395737, 0.2086974, 0.3806978, 0.7671885", \
                        "0.05790664, 0.09792226, 0.1415685, 0.1999694, 0.2857418, 0.4582195, 0.8445326", \
                        "0.05140882, 0.1107092, 0.1757066, 0.2625079, 0.3888322, 0.6073882, 0.9942616", \
                        "0.008277346, 0.09479157, 0.1906225, 0.3195814, 0.5074226, 0.8293147, 1.313602");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03016522, 0.06411423, 0.1545173, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02393567, 0.048506, 0.08577258, 0.1531097, 0.288034, 0.6246689, 1.382112", \
                        "0.02393625, 0.04850636, 0.08577371, 0.1531091, 0.2880386, 0.6247004, 1.382191", \
                        "0.0281878, 0.04917262, 0.08577256, 0.1531091, 0.2880385, 0.6246978, 1.382193", \
                        "0.04621031, 0.06403813, 0.09259118, 0.153873, 0.2880387, 0.6247013, 1.382189", \
                        "0.0787555, 0.1062206, 0.1362567, 0.1827671, 0.2962546, 0.6247057, 1.382184", \
                        "0.1240265, 0.1671685, 0.2117498, 0.2703798, 0.3633647, 0.6421993, 1.382204", \
                        "0.1954958, 0.2616239, 0.3321605, 0.4217521, 0.5479974, 0.783397, 1.415709");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03016522, 0.06411423, 0.1545173, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.0172322, 0.03401656, 0.05944585, 0.1053784, 0.1974009, 0.4270045, 0.9436082", \
                        "0.01796517, 0.03400525, 0.05944701, 0.1053748, 0.197403, 0.4269946, 0.9436076", \
                        "0.02465198, 0.03764379, 0.06025538, 0.1053765, 0.197401, 0.4270048, 0.9436072", \
                        "0.03930864, 0.05635204, 0.07644518, 0.1128481, 0.1979124, 0.4270044, 0.9436051", \
                        "0.06710786, 0.09231332, 0.120251, 0.1599206, 0.2283088, 0.4309326, 0.9436056", \
                        "0.1078775, 0.1452555, 0.1854762, 0.2396968, 0.3226736, 0.4937017, 0.9509579", \
                        "0.1766622, 0.2319005, 0.2916746, 0.3709096, 0.4868017, 0.695976, 1.080309");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.004039354, 0.03878429, 0.07269911, 0.1752071, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.03562014, 0.05341077, 0.0798959, 0.127395, 0.2222581, 0.4586274, 0.990195", \
                        "0.04995218, 0.0681128, 0.09493309, 0.1427255, 0.2378116, 0.4743279, 1.005965", \
                        "0.06545541, 0.08347612, 0.1102937, 0.1581707, 0.2533851, 0.4900198, 1.021709", \
                        "0.1058754, 0.1298114, 0.1578991, 0.205602, 0.3008317, 0.5376336, 1.069456", \
                        "0.1619009, 0.1983491, 0.2402043, 0.2977018, 0.3930213, 0.6296234, 1.161508", \
                        "0.2498927, 0.3054091, 0.3695458, 0.4569663, 0.5850296, 0.826331, 1.357671", \
                        "0.3937192, 0.4754975, 0.5722626, 0.7060075, 0.9017032, 1.234265, 1.776449");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.03878429, 0.07269911, 0.1752071, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.02429952, 0.0370423, 0.05613857, 0.09054086, 0.1594296, 0.3311746, 0.7175416", \
                        "0.03488008, 0.04810417, 0.06751222, 0.1021257, 0.1711177, 0.3429341, 0.7293381", \
                        "0.0425254, 0.05770215, 0.07749791, 0.1122749, 0.1813992, 0.3533124, 0.7397536", \
                        "0.05650826, 0.07852479, 0.1040229, 0.1423555, 0.2120619, 0.3843425, 0.7709804", \
                        "0.06697115, 0.1005965, 0.1376852, 0.1884006, 0.2688771, 0.4435143, 0.8307459", \
                        "0.06486, 0.1173577, 0.1742892, 0.2498229, 0.3602688, 0.5647721, 0.9568332", \
                        "0.02636695, 0.10734, 0.1950999, 0.3108142, 0.4766999, 0.7600668, 1.216471");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03878429, 0.07269911, 0.1752071, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.03164071, 0.05631508, 0.09368322, 0.1611471, 0.2962348, 0.6330984, 1.390788", \
                        "0.03163109, 0.05631457, 0.09368419, 0.1611479, 0.2962304, 0.6331005, 1.390805", \
                        "0.03435706, 0.05678218, 0.09368404, 0.1611472, 0.2962324, 0.633104, 1.390797", \
                        "0.0528663, 0.07149971, 0.1011753, 0.1624487, 0.296233, 0.6331036, 1.390806", \
                        "0.08285431, 0.1090904, 0.1388324, 0.1873091, 0.30328, 0.6331033, 1.390811", \
                        "0.1308463, 0.1713888, 0.2147982, 0.2729937, 0.3673151, 0.6493966, 1.39081", \
                        "0.2041116, 0.2682618, 0.3368714, 0.4250843, 0.5507557, 0.7875526, 1.423196");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03878429, 0.07269911, 0.1752071, 0.3723914, 0.791494, 1.68227");
                    index_2("0.0005, 0.002842164, 0.006394886, 0.01281458, 0.02567888, 0.05777763, 0.13");
                    values("0.01723574, 0.03401711, 0.0594452, 0.1053781, 0.1973983, 0.4270057, 0.9435921", \
                        "0.0181346, 0.03411664, 0.05944746, 0.1053778, 0.1973977, 0.4270053, 0.943593", \
                        "0.02227122, 0.03670567, 0.06038668, 0.1053822, 0.197401, 0.4269981, 0.9436078", \
                        "0.03526751, 0.05081501, 0.0723554, 0.1117355, 0.1986687, 0.4270021, 0.9435892", \
                        "0.05717942, 0.07678918, 0.1010545, 0.1399885, 0.2161019, 0.4300345, 0.943607", \
                        "0.09614939, 0.1230608, 0.1547368, 0.2009544, 0.2800681, 0.4683097, 0.9495321", \
                        "0.165177, 0.2028184, 0.2474052, 0.3099437, 0.4076673, 0.6061162, 1.029102");
                }
            }
        }
    }
}
