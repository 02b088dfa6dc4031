library ("ovtempo__tt_085C_1v80") {
    /* Written by char/liberty.py from ngspice runs of char/char.py. Do not edit. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000, "pf");
    default_max_transition : 1.5000000;
    default_operating_conditions : "tt_085C_1v80";
    operating_conditions ("tt_085C_1v80") {
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 85.0000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000;
    nom_temperature : 85.0000000;
    nom_voltage : 1.8000000;
    input_threshold_pct_fall : 50.0000000;
    input_threshold_pct_rise : 50.0000000;
    output_threshold_pct_fall : 50.0000000;
    output_threshold_pct_rise : 50.0000000;
    slew_lower_threshold_pct_fall : 20.0000000;
    slew_lower_threshold_pct_rise : 20.0000000;
    slew_upper_threshold_pct_fall : 80.0000000;
    slew_upper_threshold_pct_rise : 80.0000000;
    slew_derate_from_library : 1.0000000;
    voltage_map ("VPWR", 1.8000000);
    voltage_map ("VPB", 1.8000000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("ovt_celem2_ref") {
        leakage_power () {
            value : 10.5718212;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 10.6021584;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 19.4521140;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 10.6113438;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 20.9583540;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 4.7493018;
            when : "A&B&Y";
        }
        area : 28.7776000;
        cell_leakage_power : 12.8241822;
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
            capacitance : 0.0156114;
            rise_capacitance : 0.0156454;
            fall_capacitance : 0.0155775;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0160701;
            rise_capacitance : 0.0161727;
            fall_capacitance : 0.0159675;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            max_capacitance : 0.1812840;
            max_transition : 1.5000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0304918, 0.0308593, 0.0314287, 0.0328745, 0.0354701, 0.0378535, 0.0392308", \
                    "0.0303362, 0.0306312, 0.0311945, 0.0326264, 0.0350310, 0.0377111, 0.0389660", \
                    "0.0300048, 0.0302961, 0.0308348, 0.0322704, 0.0348824, 0.0373000, 0.0385496", \
                    "0.0294459, 0.0297280, 0.0302735, 0.0316234, 0.0342004, 0.0366614, 0.0379379", \
                    "0.0287667, 0.0290280, 0.0295245, 0.0307331, 0.0330267, 0.0355869, 0.0370956", \
                    "0.0292826, 0.0293955, 0.0296989, 0.0304661, 0.0321359, 0.0345445, 0.0365465", \
                    "0.0355969, 0.0356153, 0.0357190, 0.0360676, 0.0370221, 0.0389255, 0.0412174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0813539, 0.0822012, 0.0826070, 0.0834233, 0.0850902, 0.0864225, 0.0872749", \
                    "0.0814068, 0.0817116, 0.0820686, 0.0829920, 0.0846102, 0.0861575, 0.0870561", \
                    "0.0804042, 0.0806953, 0.0810427, 0.0819423, 0.0835543, 0.0850995, 0.0859936", \
                    "0.0790146, 0.0792781, 0.0795716, 0.0803919, 0.0819390, 0.0834532, 0.0843701", \
                    "0.0779566, 0.0781340, 0.0783819, 0.0790671, 0.0804629, 0.0819572, 0.0828824", \
                    "0.0794193, 0.0794693, 0.0796138, 0.0800857, 0.0812324, 0.0827650, 0.0839044", \
                    "0.0882387, 0.0882094, 0.0881749, 0.0882734, 0.0889001, 0.0902015, 0.0915207");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0227605, 0.0231202, 0.0237046, 0.0250654, 0.0275859, 0.0299378, 0.0310523", \
                    "0.0220935, 0.0223860, 0.0229412, 0.0243389, 0.0267189, 0.0290286, 0.0302835", \
                    "0.0211240, 0.0214103, 0.0219541, 0.0233036, 0.0256452, 0.0279318, 0.0291526", \
                    "0.0200372, 0.0203158, 0.0208505, 0.0221650, 0.0245285, 0.0266978, 0.0279545", \
                    "0.0193136, 0.0195531, 0.0200165, 0.0211484, 0.0232857, 0.0256350, 0.0270862", \
                    "0.0206574, 0.0208281, 0.0211232, 0.0218859, 0.0235599, 0.0258885, 0.0277322", \
                    "0.0277810, 0.0278857, 0.0280377, 0.0284794, 0.0296238, 0.0317602, 0.0341386");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0863739, 0.0871003, 0.0873753, 0.0880522, 0.0895050, 0.0906039, 0.0914099", \
                    "0.0857899, 0.0860618, 0.0863593, 0.0871260, 0.0885007, 0.0898140, 0.0907067", \
                    "0.0846741, 0.0849652, 0.0852398, 0.0860490, 0.0873597, 0.0886434, 0.0896709", \
                    "0.0838113, 0.0840115, 0.0842839, 0.0850177, 0.0863690, 0.0877042, 0.0885468", \
                    "0.0832653, 0.0833942, 0.0836189, 0.0842461, 0.0855022, 0.0868800, 0.0877754", \
                    "0.0852573, 0.0853032, 0.0854123, 0.0858109, 0.0868379, 0.0882497, 0.0893087", \
                    "0.0951200, 0.0951147, 0.0950816, 0.0951803, 0.0957635, 0.0969552, 0.0981714");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B == 1'b1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.3573580, 0.3677171, 0.3939240, 0.4577608, 0.6097107, 0.9821582, 1.9452090", \
                    "0.3599051, 0.3702770, 0.3964822, 0.4603273, 0.6123350, 0.9847251, 1.9477770", \
                    "0.3670459, 0.3773967, 0.4035686, 0.4673990, 0.6195550, 0.9920209, 1.9550410", \
                    "0.3854669, 0.3957880, 0.4218746, 0.4854803, 0.6374319, 1.0102270, 1.9733490", \
                    "0.4317360, 0.4419263, 0.4677738, 0.5305228, 0.6810794, 1.0540080, 2.0181430", \
                    "0.5221591, 0.5323511, 0.5583523, 0.6204410, 0.7686183, 1.1406990, 2.1070340", \
                    "0.6328055, 0.6429958, 0.6686423, 0.7304614, 0.8784193, 1.2520100, 2.2210730");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1277000, 0.1373200, 0.1630400, 0.2333300, 0.4284200, 0.9630600, 2.4001900", \
                    "0.1277100, 0.1372900, 0.1630300, 0.2333000, 0.4284000, 0.9630600, 2.4002600", \
                    "0.1275900, 0.1372200, 0.1629400, 0.2332500, 0.4283800, 0.9630600, 2.4002300", \
                    "0.1275000, 0.1370900, 0.1628200, 0.2331400, 0.4283000, 0.9630000, 2.4003200", \
                    "0.1272500, 0.1368200, 0.1626300, 0.2330100, 0.4281800, 0.9627800, 2.4002500", \
                    "0.1335000, 0.1430300, 0.1684500, 0.2375200, 0.4296900, 0.9626400, 2.3999200", \
                    "0.1451600, 0.1547100, 0.1800900, 0.2483900, 0.4392500, 0.9697300, 2.4015600");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5608644, 0.5703772, 0.5937828, 0.6462173, 0.7555197, 0.9784733, 1.4988810", \
                    "0.5588944, 0.5684252, 0.5918275, 0.6448619, 0.7538355, 0.9779247, 1.4983080", \
                    "0.5570696, 0.5664562, 0.5896688, 0.6424907, 0.7515056, 0.9753630, 1.4954470", \
                    "0.5616494, 0.5708518, 0.5936128, 0.6457511, 0.7541845, 0.9778937, 1.4980470", \
                    "0.5952157, 0.6042516, 0.6266657, 0.6779532, 0.7852510, 1.0082900, 1.5280410", \
                    "0.7063661, 0.7152739, 0.7373338, 0.7878750, 0.8944068, 1.1175480, 1.6377040", \
                    "0.9353483, 0.9444109, 0.9669253, 1.0190900, 1.1300540, 1.3617580, 1.8862950");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1135700, 0.1195700, 0.1346300, 0.1717400, 0.2637500, 0.5049700, 1.1677500", \
                    "0.1136200, 0.1195300, 0.1346500, 0.1717400, 0.2637800, 0.5050200, 1.1678800", \
                    "0.1135500, 0.1195700, 0.1346700, 0.1717500, 0.2638000, 0.5050200, 1.1678600", \
                    "0.1135400, 0.1194500, 0.1345700, 0.1716700, 0.2636900, 0.5049000, 1.1677700", \
                    "0.1132800, 0.1192400, 0.1343100, 0.1714800, 0.2635600, 0.5045600, 1.1672400", \
                    "0.1138500, 0.1198400, 0.1351400, 0.1725400, 0.2645000, 0.5049000, 1.1671000", \
                    "0.1285700, 0.1346000, 0.1500200, 0.1878900, 0.2805900, 0.5175900, 1.1705700");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.3457546, 0.3560672, 0.3822115, 0.4458535, 0.5969422, 0.9685494, 1.9314750", \
                    "0.3475352, 0.3578847, 0.3840183, 0.4475862, 0.5986178, 0.9699828, 1.9328480", \
                    "0.3527102, 0.3630479, 0.3891671, 0.4527289, 0.6038996, 0.9753858, 1.9382230", \
                    "0.3639323, 0.3742200, 0.4002649, 0.4635984, 0.6145384, 0.9860825, 1.9490060", \
                    "0.3910391, 0.4011994, 0.4268359, 0.4892234, 0.6390488, 1.0108790, 1.9746860", \
                    "0.4447065, 0.4549421, 0.4807100, 0.5429166, 0.6920780, 1.0638900, 2.0294700", \
                    "0.5078639, 0.5185610, 0.5454296, 0.6095940, 0.7600637, 1.1330920, 2.1016470");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1277500, 0.1373200, 0.1630300, 0.2333500, 0.4284800, 0.9631100, 2.4003500", \
                    "0.1276500, 0.1372300, 0.1629600, 0.2332600, 0.4284200, 0.9630900, 2.4002400", \
                    "0.1275000, 0.1370800, 0.1627900, 0.2331500, 0.4283500, 0.9630200, 2.4003200", \
                    "0.1273500, 0.1368800, 0.1626300, 0.2329800, 0.4282400, 0.9629100, 2.4002900", \
                    "0.1274000, 0.1370400, 0.1628500, 0.2332200, 0.4282600, 0.9628200, 2.4002400", \
                    "0.1346900, 0.1441400, 0.1701500, 0.2389800, 0.4311700, 0.9631000, 2.4002000", \
                    "0.1522800, 0.1620200, 0.1874400, 0.2550200, 0.4426500, 0.9692400, 2.4016700");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "A == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5345438, 0.5437460, 0.5664118, 0.6177685, 0.7260200, 0.9479188, 1.4682600", \
                    "0.5295408, 0.5388114, 0.5616272, 0.6135604, 0.7211339, 0.9441424, 1.4644030", \
                    "0.5310524, 0.5402969, 0.5631297, 0.6150697, 0.7227477, 0.9455380, 1.4652830", \
                    "0.5420423, 0.5512031, 0.5738679, 0.6256046, 0.7331116, 0.9559199, 1.4754610", \
                    "0.5687246, 0.5777883, 0.6001545, 0.6513269, 0.7582952, 0.9810412, 1.5007000", \
                    "0.6472997, 0.6561670, 0.6781281, 0.7285468, 0.8349691, 1.0580290, 1.5781340", \
                    "0.8159544, 0.8254306, 0.8490260, 0.9030506, 1.0157770, 1.2468370, 1.7717500");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1136500, 0.1196200, 0.1347100, 0.1718700, 0.2640600, 0.5052300, 1.1675800", \
                    "0.1136200, 0.1195500, 0.1346400, 0.1718200, 0.2640000, 0.5051400, 1.1677500", \
                    "0.1134500, 0.1193800, 0.1344300, 0.1716300, 0.2638100, 0.5049300, 1.1676600", \
                    "0.1132900, 0.1192500, 0.1343100, 0.1714700, 0.2636300, 0.5047100, 1.1673000", \
                    "0.1132800, 0.1192300, 0.1343700, 0.1716100, 0.2637400, 0.5046900, 1.1671200", \
                    "0.1162600, 0.1221500, 0.1371300, 0.1741300, 0.2656200, 0.5055000, 1.1672700", \
                    "0.1320700, 0.1383000, 0.1540300, 0.1918500, 0.2825800, 0.5178600, 1.1714600");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
    }

    cell ("ovt_celem2_lowvar") {
        leakage_power () {
            value : 0.0316410;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0373603;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0382546;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0481777;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0325403;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0325408;
            when : "A&B&Y";
        }
        area : 36.2848000;
        cell_leakage_power : 0.0367524;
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
            capacitance : 0.0211630;
            rise_capacitance : 0.0211976;
            fall_capacitance : 0.0211285;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0215292;
            rise_capacitance : 0.0215895;
            fall_capacitance : 0.0214688;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            max_capacitance : 0.1812840;
            max_transition : 1.5000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0299547, 0.0300923, 0.0309377, 0.0329406, 0.0366465, 0.0403960, 0.0423525", \
                    "0.0298461, 0.0300829, 0.0309203, 0.0329273, 0.0366512, 0.0404338, 0.0423723", \
                    "0.0302621, 0.0304757, 0.0313225, 0.0333408, 0.0371104, 0.0409468, 0.0428835", \
                    "0.0305033, 0.0307165, 0.0315582, 0.0335897, 0.0374031, 0.0413535, 0.0432921", \
                    "0.0305715, 0.0307818, 0.0316096, 0.0336017, 0.0374113, 0.0414759, 0.0434702", \
                    "0.0297767, 0.0299818, 0.0307938, 0.0327038, 0.0362792, 0.0403383, 0.0425738", \
                    "0.0276876, 0.0278555, 0.0285266, 0.0300804, 0.0329995, 0.0368731, 0.0398520");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1017125, 0.1026091, 0.1031306, 0.1045475, 0.1073723, 0.1107658, 0.1126067", \
                    "0.1019848, 0.1025805, 0.1032283, 0.1046877, 0.1075609, 0.1109946, 0.1128571", \
                    "0.1013960, 0.1019825, 0.1026622, 0.1041837, 0.1071243, 0.1106035, 0.1124983", \
                    "0.0998505, 0.1004185, 0.1010759, 0.1025907, 0.1055329, 0.1089873, 0.1109017", \
                    "0.0969466, 0.0974829, 0.0980578, 0.0994827, 0.1023233, 0.1056528, 0.1075662", \
                    "0.0932999, 0.0937895, 0.0943189, 0.0956339, 0.0982960, 0.1014343, 0.1033182", \
                    "0.0902935, 0.0907477, 0.0912647, 0.0925286, 0.0950276, 0.0979857, 0.0998698");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0201323, 0.0204259, 0.0212444, 0.0231873, 0.0266956, 0.0301576, 0.0320619", \
                    "0.0196487, 0.0198749, 0.0207026, 0.0226450, 0.0261378, 0.0296086, 0.0314985", \
                    "0.0197341, 0.0199374, 0.0207701, 0.0227265, 0.0262397, 0.0297184, 0.0316011", \
                    "0.0192468, 0.0194564, 0.0202840, 0.0222387, 0.0257684, 0.0292882, 0.0311781", \
                    "0.0189503, 0.0191538, 0.0199795, 0.0219237, 0.0254440, 0.0290001, 0.0309044", \
                    "0.0185185, 0.0187268, 0.0195186, 0.0213719, 0.0247197, 0.0283053, 0.0303932", \
                    "0.0175540, 0.0177610, 0.0184291, 0.0199803, 0.0229483, 0.0266600, 0.0292969");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0998822, 0.1055962, 0.1060859, 0.1073632, 0.1097844, 0.1125372, 0.1142128", \
                    "0.1046195, 0.1051575, 0.1056917, 0.1069769, 0.1094268, 0.1121680, 0.1138508", \
                    "0.1034150, 0.1039389, 0.1044971, 0.1057931, 0.1082482, 0.1109705, 0.1126751", \
                    "0.1018482, 0.1023692, 0.1029250, 0.1042292, 0.1066825, 0.1093998, 0.1111157", \
                    "0.1005353, 0.1010263, 0.1015357, 0.1028297, 0.1052798, 0.1079944, 0.1097114", \
                    "0.0996639, 0.1000874, 0.1006085, 0.1018742, 0.1042861, 0.1069767, 0.1086788", \
                    "0.0991325, 0.0994763, 0.1000012, 0.1012419, 0.1036023, 0.1062701, 0.1079802");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B == 1'b1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("1.4007380, 1.4493510, 1.5735890, 1.8824080, 2.6357510, 4.4696630, 9.1511720", \
                    "1.4034530, 1.4521390, 1.5764350, 1.8853920, 2.6390490, 4.4733820, 9.1548340", \
                    "1.4129620, 1.4616830, 1.5860870, 1.8952950, 2.6497260, 4.4851140, 9.1666050", \
                    "1.4370060, 1.4856900, 1.6100620, 1.9193540, 2.6747480, 4.5124690, 9.1938640", \
                    "1.4909530, 1.5395640, 1.6637630, 1.9726910, 2.7282680, 4.5690120, 9.2516250", \
                    "1.6091750, 1.6577140, 1.7815710, 2.0887960, 2.8392200, 4.6802370, 9.3689570", \
                    "1.8644670, 1.9118510, 2.0325020, 2.3312150, 3.0659500, 4.9028580, 9.6104080");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5038500, 0.5451000, 0.6563400, 0.9600200, 1.7919500, 4.0395600, 10.0510000", \
                    "0.5037900, 0.5451200, 0.6563400, 0.9600500, 1.7918100, 4.0398500, 10.0512500", \
                    "0.5039000, 0.5451000, 0.6562700, 0.9600700, 1.7920500, 4.0400700, 10.0511100", \
                    "0.5039600, 0.5450000, 0.6563100, 0.9600400, 1.7920000, 4.0402800, 10.0513500", \
                    "0.5039800, 0.5450100, 0.6563300, 0.9600700, 1.7920100, 4.0403500, 10.0515500", \
                    "0.5038900, 0.5451400, 0.6563900, 0.9602100, 1.7922000, 4.0403900, 10.0515500", \
                    "0.5059400, 0.5470000, 0.6582300, 0.9618000, 1.7928800, 4.0403000, 10.0513700");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("3.5314460, 3.5677130, 3.6552790, 3.8362070, 4.1753140, 4.7797770, 5.9384630", \
                    "3.5240270, 3.5645190, 3.6529340, 3.8361240, 4.1777400, 4.7839900, 5.9436070", \
                    "3.5039150, 3.5420970, 3.6318820, 3.8179160, 4.1630010, 4.7719390, 5.9329910", \
                    "3.4496470, 3.4874120, 3.5762980, 3.7624450, 4.1088750, 4.7192920, 5.8815730", \
                    "3.3629020, 3.3991670, 3.4850050, 3.6668770, 4.0098960, 4.6189750, 5.7815090", \
                    "3.3461390, 3.3810990, 3.4639000, 3.6399700, 3.9755460, 4.5791140, 5.7395130", \
                    "3.6126890, 3.6472780, 3.7290920, 3.9027020, 4.2331110, 4.8306840, 5.9874650");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.3943900, 0.4108400, 0.4504600, 0.5414000, 0.7528900, 1.2563000, 2.5332100", \
                    "0.3947200, 0.4108400, 0.4505300, 0.5413700, 0.7528600, 1.2562600, 2.5332600", \
                    "0.3947700, 0.4111500, 0.4505600, 0.5414700, 0.7528800, 1.2562800, 2.5333000", \
                    "0.3948700, 0.4109800, 0.4505900, 0.5415800, 0.7529900, 1.2565600, 2.5334300", \
                    "0.3948400, 0.4111200, 0.4505600, 0.5416000, 0.7531900, 1.2569500, 2.5336200", \
                    "0.3941500, 0.4104600, 0.4497900, 0.5407400, 0.7527000, 1.2566300, 2.5329700", \
                    "0.3929200, 0.4092500, 0.4484900, 0.5395900, 0.7516700, 1.2555900, 2.5311700");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("1.3713250, 1.4199050, 1.5439870, 1.8519570, 2.6006670, 4.4275720, 9.1081020", \
                    "1.3743880, 1.4229810, 1.5470830, 1.8551260, 2.6038210, 4.4307000, 9.1112650", \
                    "1.3848590, 1.4334750, 1.5576000, 1.8656870, 2.6145450, 4.4417690, 9.1222390", \
                    "1.4104600, 1.4590810, 1.5831920, 1.8912720, 2.6404140, 4.4682760, 9.1489010", \
                    "1.4603080, 1.5088780, 1.6329400, 1.9408080, 2.6897410, 4.5185620, 9.1996330", \
                    "1.5524360, 1.6008450, 1.7242370, 2.0297690, 2.7742710, 4.6036340, 9.2888630", \
                    "1.7368830, 1.7841740, 1.9046780, 2.2034540, 2.9388590, 4.7711810, 9.4698540");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5039600, 0.5450200, 0.6563300, 0.9597700, 1.7916800, 4.0394100, 10.0510200", \
                    "0.5039600, 0.5450000, 0.6563200, 0.9601200, 1.7918000, 4.0398100, 10.0510400", \
                    "0.5039000, 0.5451100, 0.6563800, 0.9600800, 1.7921900, 4.0404700, 10.0512700", \
                    "0.5039100, 0.5451200, 0.6563200, 0.9601500, 1.7922200, 4.0404600, 10.0516100", \
                    "0.5038100, 0.5451300, 0.6563800, 0.9601300, 1.7921900, 4.0404600, 10.0515800", \
                    "0.5038700, 0.5450500, 0.6563200, 0.9602700, 1.7922200, 4.0403600, 10.0515100", \
                    "0.5078200, 0.5488700, 0.6597200, 0.9626000, 1.7930200, 4.0402400, 10.0512700");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "A == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("3.1153250, 3.1501150, 3.2327960, 3.4074540, 3.7386020, 4.3354990, 5.4923280", \
                    "3.0888670, 3.1239180, 3.2067260, 3.3819420, 3.7135110, 4.3106460, 5.4676560", \
                    "3.0417020, 3.0768440, 3.1601570, 3.3363060, 3.6687570, 4.2664390, 5.4238590", \
                    "3.0057940, 3.0412910, 3.1250260, 3.3018770, 3.6352370, 4.2335010, 5.3911910", \
                    "3.0344820, 3.0696220, 3.1527410, 3.3287180, 3.6614670, 4.2592940, 5.4162590", \
                    "3.1969470, 3.2316170, 3.3136520, 3.4876620, 3.8181900, 4.4143830, 5.5700290", \
                    "3.5818050, 3.6163540, 3.6980590, 3.8712370, 4.2002480, 4.7950310, 5.9497950");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.3950100, 0.4115100, 0.4509500, 0.5419700, 0.7543800, 1.2590000, 2.5350700", \
                    "0.3952600, 0.4116100, 0.4510500, 0.5422100, 0.7545300, 1.2590900, 2.5351200", \
                    "0.3951900, 0.4113600, 0.4509700, 0.5421400, 0.7545200, 1.2593200, 2.5351000", \
                    "0.3947000, 0.4111200, 0.4505800, 0.5417100, 0.7542800, 1.2589100, 2.5347400", \
                    "0.3936000, 0.4099800, 0.4493400, 0.5404500, 0.7529300, 1.2576400, 2.5331300", \
                    "0.3926700, 0.4090100, 0.4484200, 0.5395500, 0.7519300, 1.2562800, 2.5314300", \
                    "0.3921000, 0.4086800, 0.4479700, 0.5391300, 0.7516000, 1.2558300, 2.5305600");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
    }

}
