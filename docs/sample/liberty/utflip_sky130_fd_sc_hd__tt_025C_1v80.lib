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
    lu_table_template ("constraint_7_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_6_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        utflip_qcrit_min_0to1_fc : 33.75;
        utflip_qcrit_min_1to0_fc : 13.375;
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
            capacitance : 0.001729392;
            rise_capacitance : 0.001729392;
            fall_capacitance : 0.001614392;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_7_0_1") {
                    index_1("0.004039354, 0.04947178, 0.09254841, 0.108236, 0.1265828, 0.1731332, 0.6059031");
                    values("0.1655648, 0.1697618, 0.1782091, 0.189413, 0.2215199, 0.3029831, 1.06033");
                }
                fall_constraint ("constraint_6_0_1") {
                    index_1("0.004039354, 0.04947178, 0.09254841, 0.1265828, 0.1731332, 0.6059031");
                    values("0.233843, 0.2390513, 0.2522026, 0.2680909, 0.3029831, 1.06033");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.001721873;
            rise_capacitance : 0.001721873;
            fall_capacitance : 0.001544218;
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
                    index_1("0.004039354, 0.007556546, 0.01413627, 0.02644516, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.005231725, 0.009409438, 0.0169232, 0.03043695, 0.0547419");
                    values("0.2694798, 0.2792801, 0.3076595, 0.339452, 0.3956017, 0.495844, 0.6751613", \
                        "0.2707697, 0.2805701, 0.3089497, 0.3407371, 0.3968861, 0.4971373, 0.6764543", \
                        "0.2731748, 0.2829753, 0.3113548, 0.3429495, 0.3992811, 0.4994387, 0.6788631", \
                        "0.2776861, 0.2874863, 0.315867, 0.3474611, 0.4037763, 0.5039339, 0.6833597", \
                        "0.3295171, 0.3393201, 0.3677019, 0.3992959, 0.4554447, 0.5556655, 0.735051", \
                        "0.3677579, 0.3775626, 0.4059444, 0.4375364, 0.4936813, 0.5938385, 0.7731955", \
                        "0.4152498, 0.4250719, 0.4534576, 0.4850472, 0.5411863, 0.6413449, 0.8206679");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.007556546, 0.01413627, 0.02644516, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.005231725, 0.009409438, 0.0169232, 0.03043695, 0.0547419");
                    values("0.2848298, 0.2919162, 0.3091139, 0.325301, 0.3513859, 0.3956339, 0.4738891", \
                        "0.2861042, 0.2931919, 0.3103905, 0.3265762, 0.3526613, 0.3969205, 0.4751758", \
                        "0.2884826, 0.2955702, 0.3127688, 0.328941, 0.3550407, 0.3993253, 0.4775666", \
                        "0.2929213, 0.3000099, 0.3172093, 0.3333816, 0.3594793, 0.4037642, 0.4820132", \
                        "0.3435016, 0.3505949, 0.3677966, 0.3839693, 0.4100541, 0.4543401, 0.5326094", \
                        "0.3804349, 0.3875327, 0.4047359, 0.4209098, 0.4469951, 0.4912794, 0.5695387", \
                        "0.4259352, 0.4330308, 0.4502446, 0.4664219, 0.4925074, 0.5367918, 0.6150493");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.007556546, 0.01413627, 0.02644516, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.005231725, 0.009409438, 0.0169232, 0.03043695, 0.0547419");
                    values("0.02553992, 0.03603458, 0.0719463, 0.1150685, 0.1935096, 0.3350126, 0.5897395", \
                        "0.02554606, 0.03603327, 0.0719504, 0.1150706, 0.1935165, 0.3350121, 0.5897351", \
                        "0.02554555, 0.0360314, 0.07195027, 0.1150701, 0.1935204, 0.3350178, 0.5897371", \
                        "0.0255449, 0.03603735, 0.07195129, 0.1150706, 0.1935204, 0.3350204, 0.5897462", \
                        "0.02554946, 0.03604657, 0.07195647, 0.1150723, 0.1935219, 0.3350205, 0.5897419", \
                        "0.02557267, 0.03605599, 0.07196203, 0.1150792, 0.1935221, 0.3350214, 0.5897478", \
                        "0.0256418, 0.03612255, 0.07198915, 0.1150928, 0.1935251, 0.3350246, 0.5897494");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.007556546, 0.01413627, 0.02644516, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.005231725, 0.009409438, 0.0169232, 0.03043695, 0.0547419");
                    values("0.01823956, 0.02324136, 0.0378032, 0.0540242, 0.08348828, 0.1382009, 0.2393452", \
                        "0.01823861, 0.02324414, 0.03779921, 0.05402378, 0.08348866, 0.1382021, 0.2393439", \
                        "0.01824124, 0.02324335, 0.03780035, 0.05402117, 0.08348787, 0.1381953, 0.239346", \
                        "0.01823854, 0.02324817, 0.03779986, 0.05402024, 0.08349017, 0.138196, 0.2393436", \
                        "0.01825458, 0.0232583, 0.03780511, 0.05402129, 0.08348812, 0.1381981, 0.2393496", \
                        "0.01827251, 0.02327533, 0.03783196, 0.05403124, 0.08349452, 0.1381981, 0.2393457", \
                        "0.01831346, 0.02334344, 0.0378551, 0.05406569, 0.0835155, 0.1382009, 0.2393499");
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
            capacitance : 0.002184564;
            rise_capacitance : 0.002184564;
            fall_capacitance : 0.002053089;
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
                    index_1("0.004039354, 0.01413627, 0.02644516, 0.06766487, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.00121059, 0.002931055, 0.005284963, 0.009529278, 0.02307209, 0.05586168");
                    values("0.02311709, 0.02881021, 0.04199885, 0.05961368, 0.09105859, 0.1909038, 0.4322796", \
                        "0.02647348, 0.03219797, 0.04561707, 0.06348973, 0.09519668, 0.1953298, 0.4368589", \
                        "0.03171861, 0.03732216, 0.05065855, 0.06857723, 0.1004162, 0.2007793, 0.4424599", \
                        "0.04977627, 0.05617735, 0.06916993, 0.08688517, 0.1186785, 0.219294, 0.4613061", \
                        "0.08233144, 0.09310226, 0.1136631, 0.1354424, 0.1674566, 0.2677201, 0.5099056", \
                        "0.1164911, 0.1319086, 0.1613071, 0.192169, 0.2350774, 0.3381098, 0.5799366", \
                        "0.1669445, 0.1885431, 0.2303086, 0.2744145, 0.3354708, 0.4691602, 0.7119582");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.01413627, 0.02644516, 0.06766487, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.00121059, 0.002931055, 0.005284963, 0.009529278, 0.02307209, 0.05586168");
                    values("0.01173593, 0.01414065, 0.0197972, 0.02742557, 0.04110395, 0.08463334, 0.1899448", \
                        "0.0151472, 0.01762512, 0.0233988, 0.03110576, 0.04484337, 0.08842536, 0.1937605", \
                        "0.01925161, 0.02209789, 0.02789817, 0.0356484, 0.04943291, 0.09306436, 0.1984176", \
                        "0.02694162, 0.03173945, 0.04097031, 0.05078525, 0.06500248, 0.1086787, 0.2140671", \
                        "0.03466153, 0.04274883, 0.05828893, 0.07475197, 0.09777467, 0.1491075, 0.2543262", \
                        "0.03641128, 0.04789853, 0.06995189, 0.09327471, 0.1257945, 0.1976617, 0.3123089", \
                        "0.02925835, 0.04552261, 0.07679626, 0.1098874, 0.1559707, 0.2573073, 0.4133901");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01413627, 0.02644516, 0.06766487, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.00121059, 0.002931055, 0.005284963, 0.009529278, 0.02307209, 0.05586168");
                    values("0.02019339, 0.0276507, 0.04570296, 0.07039761, 0.1149186, 0.2569624, 0.600855", \
                        "0.02019348, 0.02765073, 0.04570355, 0.07039719, 0.1149183, 0.2569644, 0.600872", \
                        "0.02019414, 0.02765081, 0.04570297, 0.07039758, 0.1149181, 0.2569655, 0.6008761", \
                        "0.02652928, 0.03191095, 0.0471439, 0.07040865, 0.114918, 0.2569634, 0.6008762", \
                        "0.04593443, 0.05290551, 0.06677978, 0.08372618, 0.1203958, 0.2569668, 0.6008743", \
                        "0.06717248, 0.07689991, 0.09540255, 0.1154136, 0.1457707, 0.2636359, 0.6008794", \
                        "0.0976946, 0.1119847, 0.1386355, 0.166182, 0.2047999, 0.3047547, 0.6058283");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01413627, 0.02644516, 0.06766487, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.00121059, 0.002931055, 0.005284963, 0.009529278, 0.02307209, 0.05586168");
                    values("0.008078972, 0.01107406, 0.01833629, 0.02827794, 0.0462041, 0.1034136, 0.2419318", \
                        "0.008133891, 0.01107376, 0.01833602, 0.02827812, 0.04620508, 0.1034104, 0.2419364", \
                        "0.01016191, 0.01243751, 0.01875342, 0.02827734, 0.04620683, 0.1034143, 0.2419355", \
                        "0.0178708, 0.02090844, 0.0269533, 0.03397922, 0.04867306, 0.1034133, 0.2419344", \
                        "0.03270356, 0.03755976, 0.04691617, 0.05702755, 0.07166523, 0.1138263, 0.2420011", \
                        "0.04950901, 0.05635496, 0.06935673, 0.08313773, 0.1027067, 0.1480355, 0.2550724", \
                        "0.07559385, 0.08527725, 0.1035957, 0.1228331, 0.1497095, 0.2104088, 0.3112649");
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
            capacitance : 0.002067873;
            rise_capacitance : 0.002067873;
            fall_capacitance : 0.001839003;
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
                    index_1("0.004039354, 0.01933483, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.0006619469, 0.0008763473, 0.00203346, 0.004718404, 0.01449465, 0.04452666");
                    values("0.05164264, 0.05338148, 0.05564809, 0.06742536, 0.09340806, 0.1848379, 0.4631963", \
                        "0.05692781, 0.05865842, 0.06091476, 0.07265579, 0.0986624, 0.1901851, 0.4685318", \
                        "0.07365372, 0.07534291, 0.07754853, 0.08910584, 0.1150336, 0.2069143, 0.4856303", \
                        "0.08814323, 0.08986337, 0.09210253, 0.1037687, 0.1297441, 0.2216583, 0.5006073", \
                        "0.1054934, 0.107261, 0.1095453, 0.1212643, 0.1472278, 0.2394931, 0.5186053", \
                        "0.1238344, 0.1257498, 0.1281925, 0.1403216, 0.1662932, 0.2583579, 0.5379746", \
                        "0.131761, 0.1338326, 0.1364436, 0.1490688, 0.1752301, 0.2670824, 0.5469337");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.01933483, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.0006619469, 0.0008763473, 0.00203346, 0.004718404, 0.01449465, 0.04452666");
                    values("0.06660263, 0.06779414, 0.06930384, 0.07652477, 0.09041654, 0.1332617, 0.258186", \
                        "0.07177646, 0.07296672, 0.07447461, 0.08169426, 0.09559669, 0.1384517, 0.2633731", \
                        "0.09285483, 0.0940329, 0.09552711, 0.1027111, 0.1166272, 0.1595593, 0.2845288", \
                        "0.1195411, 0.1207225, 0.1222233, 0.1294422, 0.1434431, 0.1865144, 0.3115661", \
                        "0.1611147, 0.1624504, 0.164141, 0.1720922, 0.1870459, 0.2311511, 0.3562711", \
                        "0.2202944, 0.2219238, 0.2239582, 0.2332767, 0.2498549, 0.2959398, 0.422316", \
                        "0.2585668, 0.2603727, 0.2626334, 0.272969, 0.2909016, 0.3384372, 0.4652743");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01933483, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.0006619469, 0.0008763473, 0.00203346, 0.004718404, 0.01449465, 0.04452666");
                    values("0.0238642, 0.02593274, 0.02868688, 0.0437161, 0.0790128, 0.2080489, 0.6045475", \
                        "0.02386793, 0.02593775, 0.02869061, 0.0437199, 0.07901371, 0.2080578, 0.6045476", \
                        "0.02407159, 0.0261187, 0.02884751, 0.04379038, 0.07902681, 0.2080606, 0.6045549", \
                        "0.02519398, 0.02720733, 0.02992977, 0.04459041, 0.07939883, 0.2080608, 0.6045553", \
                        "0.02701919, 0.02890887, 0.03144086, 0.04559871, 0.08009931, 0.2085623, 0.6045628", \
                        "0.03099874, 0.03269928, 0.03498592, 0.04802445, 0.08115652, 0.2092082, 0.6050179", \
                        "0.03426567, 0.0358864, 0.03804502, 0.05032488, 0.08227029, 0.2093076, 0.6053859");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.01933483, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.0006619469, 0.0008763473, 0.00203346, 0.004718404, 0.01449465, 0.04452666");
                    values("0.01643251, 0.01735828, 0.01856254, 0.02481881, 0.03873497, 0.08969848, 0.2526287", \
                        "0.01643818, 0.01736463, 0.01856798, 0.02482247, 0.03873547, 0.08969541, 0.2526538", \
                        "0.01652091, 0.01744879, 0.01865576, 0.02491177, 0.03879417, 0.08970798, 0.2526602", \
                        "0.01707698, 0.01798222, 0.0191613, 0.02530696, 0.03903883, 0.08977399, 0.252663", \
                        "0.02073202, 0.02160664, 0.02273995, 0.02862499, 0.04190931, 0.09106709, 0.252741", \
                        "0.02675688, 0.02767781, 0.02884319, 0.03456912, 0.04700446, 0.09463473, 0.2541476", \
                        "0.03076726, 0.03175617, 0.03300435, 0.03894753, 0.05108025, 0.09699088, 0.2553692");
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
            capacitance : 0.00207373;
            rise_capacitance : 0.002064981;
            fall_capacitance : 0.00207373;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            clock : "false";
            capacitance : 0.002247215;
            rise_capacitance : 0.002247215;
            fall_capacitance : 0.002080051;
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
                    index_1("0.004039354, 0.02644516, 0.04947178, 0.09254841, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.02696787, 0.03580723, 0.05310942, 0.07629234, 0.1177029, 0.1919698, 0.4278747", \
                        "0.03521972, 0.04423257, 0.06205553, 0.08571663, 0.1275716, 0.202172, 0.4383986", \
                        "0.0454562, 0.05421222, 0.07189927, 0.09562505, 0.1376657, 0.212483, 0.4489335", \
                        "0.06297327, 0.07367373, 0.09132096, 0.1148763, 0.1569336, 0.2319306, 0.4686958", \
                        "0.08812843, 0.103219, 0.1269818, 0.1520902, 0.1938505, 0.2687886, 0.5058", \
                        "0.1244511, 0.1460353, 0.1798252, 0.2150766, 0.2641023, 0.3387857, 0.5756357", \
                        "0.1775655, 0.2080859, 0.2563164, 0.306613, 0.3758688, 0.4694605, 0.7072863");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.02644516, 0.04947178, 0.09254841, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.02081543, 0.02700048, 0.0393877, 0.05614041, 0.08617373, 0.1401178, 0.3115824", \
                        "0.02737886, 0.03381099, 0.04651724, 0.06348414, 0.09368644, 0.1477435, 0.3193069", \
                        "0.03425823, 0.04153337, 0.05425458, 0.07130327, 0.101605, 0.1557449, 0.3273724", \
                        "0.04237125, 0.05241065, 0.06860917, 0.08627188, 0.1166041, 0.1708177, 0.3425371", \
                        "0.05083069, 0.06476403, 0.08715256, 0.1111089, 0.1451694, 0.1992891, 0.3710206", \
                        "0.05721624, 0.07664543, 0.1077932, 0.1409773, 0.1877937, 0.2527091, 0.4246427", \
                        "0.05630231, 0.08328509, 0.1266576, 0.1728619, 0.2378102, 0.3271564, 0.5259919");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.02644516, 0.04947178, 0.09254841, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.02393567, 0.03565829, 0.05961625, 0.09228995, 0.1510594, 0.2567456, 0.5927938", \
                        "0.02393598, 0.03565776, 0.05961612, 0.09229296, 0.1510583, 0.256745, 0.5928616", \
                        "0.02570659, 0.03607299, 0.05961609, 0.09229263, 0.1510594, 0.2567524, 0.5928651", \
                        "0.03436269, 0.04228048, 0.06203216, 0.09249138, 0.1510583, 0.2567527, 0.5928769", \
                        "0.0494289, 0.05923713, 0.07558049, 0.1007507, 0.1530466, 0.2567495, 0.5928776", \
                        "0.07232153, 0.08568998, 0.106986, 0.1302897, 0.1724594, 0.26321, 0.5928681", \
                        "0.1057116, 0.1251728, 0.1551192, 0.186309, 0.2309843, 0.3042868, 0.5980512");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.02644516, 0.04947178, 0.09254841, 0.1731332, 0.3238857, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.0172322, 0.02524538, 0.04159835, 0.06389544, 0.1039826, 0.1760714, 0.4053076", \
                        "0.01752419, 0.02522241, 0.04160004, 0.06389673, 0.1039762, 0.1760701, 0.4053126", \
                        "0.02161425, 0.02782494, 0.04229844, 0.06388844, 0.1039835, 0.176059, 0.4052963", \
                        "0.02950084, 0.03687122, 0.04926822, 0.06762288, 0.1045542, 0.176066, 0.4052954", \
                        "0.04204144, 0.05121079, 0.06657938, 0.08404266, 0.1148132, 0.1787679, 0.4052893", \
                        "0.06155154, 0.07383872, 0.09364807, 0.1154561, 0.1481858, 0.2017154, 0.4072011", \
                        "0.0910228, 0.1080994, 0.1351034, 0.1638759, 0.2053494, 0.2658322, 0.4410551");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.004039354, 0.03617028, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.03562014, 0.0441736, 0.06133729, 0.08450559, 0.1259499, 0.200275, 0.4362749", \
                        "0.04878921, 0.05754071, 0.0749986, 0.09841187, 0.1400894, 0.2145962, 0.4507703", \
                        "0.06311802, 0.07178883, 0.08920795, 0.1126505, 0.1544108, 0.2290249, 0.4653102", \
                        "0.08842872, 0.09873572, 0.1164878, 0.1398195, 0.1815445, 0.2562093, 0.492638", \
                        "0.1253333, 0.139829, 0.1642228, 0.1911985, 0.2329614, 0.3074832, 0.5439319", \
                        "0.1787321, 0.1993729, 0.2340488, 0.2720911, 0.32658, 0.4042513, 0.6402948", \
                        "0.2139436, 0.2385196, 0.2799232, 0.3253481, 0.3901701, 0.4801098, 0.7167196");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.004039354, 0.03617028, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.02429952, 0.03041457, 0.04274679, 0.05947561, 0.08950963, 0.1434727, 0.3149351", \
                        "0.03414348, 0.04052141, 0.05316101, 0.07009581, 0.1002794, 0.1543283, 0.3258778", \
                        "0.04152532, 0.04897081, 0.06234717, 0.07940855, 0.1097222, 0.1638811, 0.3355283", \
                        "0.05112726, 0.06072965, 0.07703529, 0.09617421, 0.1271484, 0.1815213, 0.3533848", \
                        "0.06129407, 0.07476618, 0.09678574, 0.1209619, 0.1573174, 0.2141927, 0.3866083", \
                        "0.06820529, 0.08763429, 0.1189281, 0.1523987, 0.2000424, 0.2686107, 0.4482105", \
                        "0.0681846, 0.09160724, 0.1291597, 0.1690678, 0.2252386, 0.3037148, 0.496324");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03617028, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.03164071, 0.04342085, 0.06745917, 0.1002164, 0.1590944, 0.2649193, 0.6012534", \
                        "0.03163636, 0.04342094, 0.06745759, 0.100219, 0.1590911, 0.2649151, 0.6012641", \
                        "0.03370403, 0.04431925, 0.06746033, 0.1002185, 0.1590912, 0.2649185, 0.6012461", \
                        "0.04410752, 0.05262691, 0.07223781, 0.1017677, 0.1590957, 0.2649167, 0.6012549", \
                        "0.06302756, 0.07390249, 0.09204058, 0.1161465, 0.1657783, 0.2653296, 0.6012643", \
                        "0.09210858, 0.1071343, 0.1314121, 0.1579329, 0.1990032, 0.2833784, 0.601265", \
                        "0.1114215, 0.1295059, 0.158293, 0.1890256, 0.2335567, 0.3089722, 0.6058354");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.004039354, 0.03617028, 0.06766487, 0.1265828, 0.2368024, 0.4429936, 0.6059031");
                    index_2("0.0005, 0.001617363, 0.003901086, 0.007016238, 0.01261895, 0.02269561, 0.0547419");
                    values("0.01723574, 0.02524563, 0.04159955, 0.06389653, 0.1039826, 0.1760711, 0.4053023", \
                        "0.01790919, 0.02549112, 0.0416114, 0.06389614, 0.1039816, 0.1760643, 0.4052897", \
                        "0.02164718, 0.02841726, 0.04316502, 0.06440424, 0.103981, 0.1760626, 0.4052991", \
                        "0.02918962, 0.0364081, 0.05042676, 0.0693195, 0.1062223, 0.1762427, 0.405305", \
                        "0.04252941, 0.05095802, 0.06612685, 0.08515945, 0.1181893, 0.1823174, 0.4052953", \
                        "0.06427594, 0.07500161, 0.0934126, 0.1149196, 0.1495664, 0.2084812, 0.4131834", \
                        "0.07971167, 0.09197628, 0.1128316, 0.1366355, 0.1736292, 0.2339027, 0.4273601");
                }
            }
        }
    }
}
