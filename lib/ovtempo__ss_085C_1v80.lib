library ("ovtempo__ss_085C_1v80") {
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
    default_operating_conditions : "ss_085C_1v80";
    operating_conditions ("ss_085C_1v80") {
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
            value : 0.6505693;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.6617866;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 1.1856303;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.6727930;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 1.2597311;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.3301236;
            when : "A&B&Y";
        }
        area : 28.7776000;
        cell_leakage_power : 0.7934390;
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
            capacitance : 0.0150889;
            rise_capacitance : 0.0151194;
            fall_capacitance : 0.0150584;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0155490;
            rise_capacitance : 0.0156468;
            fall_capacitance : 0.0154512;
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
                    values("0.0291276, 0.0295732, 0.0301679, 0.0316288, 0.0342961, 0.0366724, 0.0379387", \
                    "0.0290593, 0.0293720, 0.0300251, 0.0315142, 0.0340907, 0.0365104, 0.0376398", \
                    "0.0287700, 0.0290850, 0.0296940, 0.0311863, 0.0338102, 0.0361953, 0.0373518", \
                    "0.0282500, 0.0285587, 0.0291388, 0.0306289, 0.0332444, 0.0356102, 0.0367811", \
                    "0.0273754, 0.0276785, 0.0282461, 0.0296007, 0.0320396, 0.0345354, 0.0358791", \
                    "0.0265463, 0.0267088, 0.0270984, 0.0280684, 0.0300099, 0.0325512, 0.0344367", \
                    "0.0290509, 0.0291197, 0.0293160, 0.0298568, 0.0311489, 0.0333261, 0.0356292");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0758728, 0.0786251, 0.0790179, 0.0800904, 0.0821972, 0.0835344, 0.0844996", \
                    "0.0779146, 0.0782478, 0.0786818, 0.0797581, 0.0816911, 0.0832212, 0.0843555", \
                    "0.0769768, 0.0772931, 0.0777186, 0.0787780, 0.0806782, 0.0824760, 0.0836183", \
                    "0.0755894, 0.0758836, 0.0762652, 0.0772693, 0.0791094, 0.0808588, 0.0818677", \
                    "0.0740810, 0.0743071, 0.0746443, 0.0755577, 0.0772660, 0.0789936, 0.0800127", \
                    "0.0739765, 0.0740858, 0.0743470, 0.0750815, 0.0765933, 0.0783502, 0.0795217", \
                    "0.0782714, 0.0782897, 0.0783924, 0.0787690, 0.0798758, 0.0815902, 0.0830535");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0217816, 0.0222118, 0.0228275, 0.0242314, 0.0268056, 0.0290008, 0.0301933", \
                    "0.0212266, 0.0215377, 0.0221797, 0.0236282, 0.0259742, 0.0282106, 0.0293761", \
                    "0.0202496, 0.0205608, 0.0211571, 0.0226367, 0.0250392, 0.0271972, 0.0283375", \
                    "0.0192601, 0.0195361, 0.0201632, 0.0215784, 0.0239577, 0.0260955, 0.0272520", \
                    "0.0183121, 0.0185809, 0.0191406, 0.0204099, 0.0226716, 0.0249451, 0.0262546", \
                    "0.0181752, 0.0183626, 0.0187613, 0.0197226, 0.0216419, 0.0240411, 0.0257610", \
                    "0.0215826, 0.0216907, 0.0218952, 0.0224631, 0.0238380, 0.0260635, 0.0282928");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0806694, 0.0828460, 0.0831850, 0.0841446, 0.0857865, 0.0871568, 0.0880902", \
                    "0.0817050, 0.0820027, 0.0823775, 0.0832790, 0.0850176, 0.0862872, 0.0873780", \
                    "0.0805356, 0.0808148, 0.0811855, 0.0821252, 0.0838038, 0.0854700, 0.0867069", \
                    "0.0797023, 0.0799240, 0.0802773, 0.0811840, 0.0828133, 0.0843490, 0.0853364", \
                    "0.0789962, 0.0791524, 0.0794683, 0.0803131, 0.0818567, 0.0834319, 0.0844047", \
                    "0.0792907, 0.0793911, 0.0796198, 0.0802977, 0.0817107, 0.0833607, 0.0844882", \
                    "0.0841467, 0.0841819, 0.0842804, 0.0846721, 0.0857497, 0.0873658, 0.0887073");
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
                    values("0.4240611, 0.4371782, 0.4704130, 0.5514757, 0.7455968, 1.2232510, 2.4606960", \
                    "0.4266846, 0.4398213, 0.4730372, 0.5541568, 0.7482720, 1.2259900, 2.4634230", \
                    "0.4341548, 0.4472665, 0.4804557, 0.5615580, 0.7559608, 1.2337110, 2.4710920", \
                    "0.4530484, 0.4661091, 0.4991857, 0.5800855, 0.7744403, 1.2526340, 2.4900200", \
                    "0.4995438, 0.5125135, 0.5453769, 0.6254570, 0.8184740, 1.2970270, 2.5353520", \
                    "0.5988389, 0.6116427, 0.6438115, 0.7220237, 0.9121467, 1.3908110, 2.6324670", \
                    "0.7225794, 0.7354688, 0.7678895, 0.8463190, 1.0363010, 1.5172410, 2.7615900");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1520700, 0.1642900, 0.1970000, 0.2863400, 0.5331300, 1.2062100, 3.0119000", \
                    "0.1520300, 0.1642500, 0.1969600, 0.2862700, 0.5331300, 1.2062000, 3.0120600", \
                    "0.1520300, 0.1641900, 0.1969200, 0.2861600, 0.5330300, 1.2062200, 3.0120500", \
                    "0.1519000, 0.1640300, 0.1966900, 0.2860600, 0.5329800, 1.2061600, 3.0121900", \
                    "0.1515900, 0.1637400, 0.1965400, 0.2859100, 0.5327700, 1.2059500, 3.0120700", \
                    "0.1559500, 0.1679000, 0.1997900, 0.2878800, 0.5332900, 1.2056700, 3.0117200", \
                    "0.1663600, 0.1783600, 0.2105400, 0.2980000, 0.5425400, 1.2111600, 3.0118000");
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
                    values("0.6956423, 0.7073271, 0.7358237, 0.8002643, 0.9315153, 1.2001790, 1.8256490", \
                    "0.6940378, 0.7057701, 0.7344215, 0.7989246, 0.9304506, 1.1985970, 1.8256230", \
                    "0.6915726, 0.7032286, 0.7318196, 0.7962305, 0.9279796, 1.1973500, 1.8228080", \
                    "0.6946312, 0.7060608, 0.7341567, 0.7979113, 0.9292052, 1.1985570, 1.8240810", \
                    "0.7254852, 0.7366927, 0.7643332, 0.8270435, 0.9570644, 1.2256700, 1.8507000", \
                    "0.8369261, 0.8480354, 0.8753644, 0.9372505, 1.0661260, 1.3343820, 1.9594560", \
                    "1.1015670, 1.1127580, 1.1405860, 1.2037350, 1.3367990, 1.6089500, 2.2364600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1305400, 0.1377200, 0.1557200, 0.2003300, 0.3110300, 0.5990700, 1.3876800", \
                    "0.1306100, 0.1377100, 0.1557100, 0.2003500, 0.3109900, 0.5991100, 1.3877700", \
                    "0.1305300, 0.1377000, 0.1557000, 0.2003600, 0.3110200, 0.5990900, 1.3877700", \
                    "0.1305300, 0.1375300, 0.1556300, 0.2002900, 0.3109100, 0.5990100, 1.3876700", \
                    "0.1301900, 0.1373000, 0.1553200, 0.2000100, 0.3106700, 0.5985700, 1.3870500", \
                    "0.1301900, 0.1373700, 0.1555100, 0.2004000, 0.3111500, 0.5986100, 1.3867200", \
                    "0.1428100, 0.1499200, 0.1683200, 0.2141200, 0.3232700, 0.6044500, 1.3880000");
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
                    values("0.4120400, 0.4251200, 0.4582769, 0.5389904, 0.7320499, 1.2086570, 2.4458780", \
                    "0.4136979, 0.4267726, 0.4598947, 0.5406441, 0.7335159, 1.2100250, 2.4471990", \
                    "0.4193038, 0.4323985, 0.4654941, 0.5461761, 0.7390640, 1.2155880, 2.4527280", \
                    "0.4323420, 0.4454026, 0.4784452, 0.5589555, 0.7518207, 1.2283560, 2.4655130", \
                    "0.4618886, 0.4747869, 0.5074540, 0.5870830, 0.7789697, 1.2558910, 2.4938800", \
                    "0.5230354, 0.5359473, 0.5688440, 0.6477773, 0.8381089, 1.3157960, 2.5562420", \
                    "0.6048774, 0.6182673, 0.6517595, 0.7319447, 0.9226631, 1.4013710, 2.6448320");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1521500, 0.1642700, 0.1970500, 0.2863800, 0.5332200, 1.2062600, 3.0119000", \
                    "0.1520300, 0.1641800, 0.1969400, 0.2863000, 0.5331700, 1.2062700, 3.0120200", \
                    "0.1518600, 0.1640400, 0.1967100, 0.2861300, 0.5330100, 1.2061800, 3.0121900", \
                    "0.1515800, 0.1638000, 0.1965600, 0.2858600, 0.5328300, 1.2060000, 3.0121200", \
                    "0.1515800, 0.1637300, 0.1965100, 0.2859300, 0.5327500, 1.2058300, 3.0119500", \
                    "0.1577100, 0.1697100, 0.2018300, 0.2896900, 0.5339400, 1.2058000, 3.0117900", \
                    "0.1721000, 0.1841800, 0.2159600, 0.3017700, 0.5415800, 1.2090100, 3.0119400");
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
                    values("0.6594043, 0.6707683, 0.6986122, 0.7620790, 0.8921772, 1.1597680, 1.7851760", \
                    "0.6534516, 0.6648678, 0.6928775, 0.7559956, 0.8857615, 1.1529640, 1.7798340", \
                    "0.6537899, 0.6652103, 0.6932620, 0.7565286, 0.8865128, 1.1545310, 1.7794500", \
                    "0.6668369, 0.6782002, 0.7060775, 0.7691538, 0.8990857, 1.1670690, 1.7917710", \
                    "0.6976642, 0.7088975, 0.7365153, 0.7990792, 0.9285134, 1.1965250, 1.8212340", \
                    "0.7792198, 0.7902450, 0.8173979, 0.8790735, 1.0077620, 1.2758980, 1.9009820", \
                    "0.9670294, 0.9786255, 1.0071840, 1.0718700, 1.2057520, 1.4799230, 2.1077380");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1306600, 0.1377100, 0.1557900, 0.2004800, 0.3113600, 0.5993900, 1.3877400", \
                    "0.1304900, 0.1376800, 0.1557000, 0.2004500, 0.3113200, 0.5993500, 1.3877700", \
                    "0.1303600, 0.1374600, 0.1554900, 0.2002100, 0.3110600, 0.5990600, 1.3874900", \
                    "0.1302000, 0.1372100, 0.1553100, 0.1999700, 0.3107400, 0.5987000, 1.3869700", \
                    "0.1300900, 0.1372100, 0.1553100, 0.2000700, 0.3108700, 0.5986300, 1.3868200", \
                    "0.1307000, 0.1378600, 0.1560500, 0.2009900, 0.3116900, 0.5989100, 1.3868100", \
                    "0.1459600, 0.1532800, 0.1716400, 0.2165000, 0.3258100, 0.6073100, 1.3888100");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
    }

    cell ("ovt_celem2_lowvar") {
        leakage_power () {
            value : 0.0286331;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0321159;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0358201;
            when : "!A&B&Y";
        }
        leakage_power () {
            value : 0.0429181;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0301507;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0301502;
            when : "A&B&Y";
        }
        area : 36.2848000;
        cell_leakage_power : 0.0332980;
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
            capacitance : 0.0208895;
            rise_capacitance : 0.0209393;
            fall_capacitance : 0.0208397;
            max_transition : 1.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0212653;
            rise_capacitance : 0.0213443;
            fall_capacitance : 0.0211863;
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
                    values("0.0298448, 0.0300082, 0.0308320, 0.0328284, 0.0364145, 0.0399585, 0.0418105", \
                    "0.0297548, 0.0299889, 0.0308394, 0.0328113, 0.0364247, 0.0400071, 0.0418213", \
                    "0.0302034, 0.0304337, 0.0312818, 0.0332752, 0.0369233, 0.0405470, 0.0423576", \
                    "0.0304311, 0.0306637, 0.0315120, 0.0335272, 0.0372244, 0.0409502, 0.0427626", \
                    "0.0305963, 0.0308214, 0.0316600, 0.0336409, 0.0373583, 0.0412112, 0.0430614", \
                    "0.0300115, 0.0302313, 0.0310562, 0.0329756, 0.0365267, 0.0404354, 0.0424728", \
                    "0.0281763, 0.0283663, 0.0290674, 0.0306664, 0.0336060, 0.0373770, 0.0401002");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1006707, 0.1015904, 0.1021997, 0.1036076, 0.1063684, 0.1096805, 0.1114679", \
                    "0.1011208, 0.1017137, 0.1023444, 0.1037907, 0.1066029, 0.1099450, 0.1117516", \
                    "0.1006387, 0.1012425, 0.1019105, 0.1034226, 0.1063135, 0.1097135, 0.1115552", \
                    "0.0993813, 0.0999776, 0.1006411, 0.1021687, 0.1050848, 0.1084870, 0.1103528", \
                    "0.0967822, 0.0973452, 0.0979570, 0.0994189, 0.1022667, 0.1055773, 0.1074460", \
                    "0.0932474, 0.0937617, 0.0943197, 0.0956799, 0.0983633, 0.1015050, 0.1033498", \
                    "0.0900563, 0.0905229, 0.0910634, 0.0923602, 0.0948917, 0.0978539, 0.0996872");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.0202690, 0.0206156, 0.0212346, 0.0231581, 0.0267355, 0.0298101, 0.0317953", \
                    "0.0198298, 0.0200556, 0.0208822, 0.0228084, 0.0262058, 0.0294753, 0.0312463", \
                    "0.0199938, 0.0202279, 0.0210526, 0.0229868, 0.0263908, 0.0296823, 0.0314479", \
                    "0.0195641, 0.0197789, 0.0206080, 0.0225389, 0.0259537, 0.0292736, 0.0310357", \
                    "0.0192457, 0.0194702, 0.0202935, 0.0222318, 0.0256461, 0.0290126, 0.0307926", \
                    "0.0188911, 0.0191175, 0.0199275, 0.0217864, 0.0250720, 0.0284690, 0.0303786", \
                    "0.0181064, 0.0183177, 0.0190004, 0.0205877, 0.0235331, 0.0270703, 0.0294677");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.1033189, 0.1041352, 0.1046831, 0.1059859, 0.1084358, 0.1111736, 0.1128012", \
                    "0.1033093, 0.1038674, 0.1044180, 0.1057190, 0.1081606, 0.1108457, 0.1124824", \
                    "0.1021791, 0.1027343, 0.1032930, 0.1046059, 0.1070513, 0.1097200, 0.1113743", \
                    "0.1007594, 0.1013037, 0.1018725, 0.1031978, 0.1056459, 0.1083082, 0.1099734", \
                    "0.0994436, 0.0999548, 0.1005131, 0.1018418, 0.1042879, 0.1069552, 0.1086165", \
                    "0.0985689, 0.0990046, 0.0995457, 0.1008399, 0.1032552, 0.1059032, 0.1075575", \
                    "0.0980343, 0.0983873, 0.0989202, 0.1001951, 0.1025707, 0.1051922, 0.1068420");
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
                    values("1.6159460, 1.6725130, 1.8170770, 2.1765630, 3.0533720, 5.1913280, 10.6604800", \
                    "1.6186630, 1.6752850, 1.8199290, 2.1795520, 3.0566490, 5.1950660, 10.6641000", \
                    "1.6284130, 1.6850750, 1.8298330, 2.1897360, 3.0677060, 5.2072360, 10.6761200", \
                    "1.6528380, 1.7094970, 1.8542640, 2.2142990, 3.0934910, 5.2353740, 10.7041200", \
                    "1.7085330, 1.7651080, 1.9097160, 2.2695040, 3.1493760, 5.2949160, 10.7646400", \
                    "1.8302260, 1.8867340, 2.0310280, 2.3893580, 3.2651210, 5.4125610, 10.8878100", \
                    "2.0978830, 2.1532410, 2.2942580, 2.6435140, 3.5022270, 5.6463900, 11.1419200");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5799400, 0.6279900, 0.7578500, 1.1115400, 2.0787300, 4.6888400, 11.6680200", \
                    "0.5799000, 0.6279500, 0.7578500, 1.1115400, 2.0784600, 4.6892100, 11.6680800", \
                    "0.5798900, 0.6280200, 0.7578000, 1.1115900, 2.0788300, 4.6895200, 11.6681900", \
                    "0.5799900, 0.6280700, 0.7578100, 1.1116000, 2.0788300, 4.6896200, 11.6682200", \
                    "0.5800100, 0.6280900, 0.7578500, 1.1116200, 2.0788400, 4.6897100, 11.6685600", \
                    "0.5800000, 0.6281000, 0.7578100, 1.1117400, 2.0789400, 4.6897100, 11.6685600", \
                    "0.5809800, 0.6291500, 0.7590800, 1.1129800, 2.0796200, 4.6897100, 11.6684300");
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
                    values("4.1142170, 4.1557200, 4.2527020, 4.4552440, 4.8352460, 5.5159870, 6.8255050", \
                    "4.1109240, 4.1530630, 4.2518950, 4.4570200, 4.8398350, 5.5220940, 6.8325590", \
                    "4.0908980, 4.1339710, 4.2345680, 4.4434990, 4.8309410, 5.5165880, 6.8288420", \
                    "4.0400760, 4.0829620, 4.1836930, 4.3939140, 4.7839880, 5.4722080, 6.7861720", \
                    "3.9471690, 3.9885570, 4.0863980, 4.2927810, 4.6805170, 5.3682720, 6.6829980", \
                    "3.9063500, 3.9461580, 4.0403390, 4.2402090, 4.6202020, 5.3026660, 6.6155250", \
                    "4.1439020, 4.1831670, 4.2759310, 4.4723350, 4.8457750, 5.5212080, 6.8300180");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.4428700, 0.4615500, 0.5062000, 0.6099200, 0.8513300, 1.4258300, 2.8782900", \
                    "0.4430700, 0.4614400, 0.5061800, 0.6099000, 0.8513700, 1.4257600, 2.8783900", \
                    "0.4431300, 0.4613000, 0.5061800, 0.6099000, 0.8513600, 1.4258300, 2.8783900", \
                    "0.4428700, 0.4616500, 0.5063800, 0.6099700, 0.8514700, 1.4259900, 2.8784900", \
                    "0.4431000, 0.4613700, 0.5061800, 0.6099400, 0.8515700, 1.4263500, 2.8786300", \
                    "0.4423500, 0.4608400, 0.5055400, 0.6092000, 0.8510100, 1.4259900, 2.8779900", \
                    "0.4409800, 0.4593300, 0.5041900, 0.6077200, 0.8497900, 1.4247700, 2.8759400");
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
                    values("1.5842940, 1.6408390, 1.7852470, 2.1437730, 3.0152120, 5.1452970, 10.6131900", \
                    "1.5874200, 1.6439800, 1.7884090, 2.1469740, 3.0184360, 5.1483890, 10.6163300", \
                    "1.5981040, 1.6546670, 1.7991360, 2.1577440, 3.0293520, 5.1596110, 10.6275500", \
                    "1.6244290, 1.6809890, 1.8254410, 2.1840720, 3.0560120, 5.1870190, 10.6548600", \
                    "1.6774670, 1.7339860, 1.8783920, 2.2368570, 3.1088260, 5.2409850, 10.7092200", \
                    "1.7755580, 1.8319350, 1.9758270, 2.3323230, 3.2005030, 5.3335460, 10.8053900", \
                    "1.9721870, 2.0272960, 2.1678920, 2.5168060, 3.3752490, 5.5121650, 10.9978900");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.5799800, 0.6280700, 0.7577800, 1.1113900, 2.0782500, 4.6887700, 11.6680400", \
                    "0.5799700, 0.6280600, 0.7577600, 1.1116900, 2.0790100, 4.6891700, 11.6681600", \
                    "0.5800000, 0.6280600, 0.7578600, 1.1116800, 2.0790300, 4.6896800, 11.6683500", \
                    "0.5798700, 0.6280000, 0.7578600, 1.1116600, 2.0790300, 4.6898400, 11.6683700", \
                    "0.5798800, 0.6279700, 0.7578700, 1.1116500, 2.0790400, 4.6898200, 11.6686000", \
                    "0.5799500, 0.6280400, 0.7578600, 1.1118000, 2.0790700, 4.6897500, 11.6685500", \
                    "0.5819900, 0.6300800, 0.7599500, 1.1134300, 2.0796100, 4.6895900, 11.6683000");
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
                    values("3.6143790, 3.6541380, 3.7477940, 3.9450480, 4.3183440, 4.9919790, 6.3004480", \
                    "3.5872820, 3.6269780, 3.7206360, 3.9184310, 4.2921780, 4.9660120, 6.2746380", \
                    "3.5384760, 3.5784450, 3.6726650, 3.8713960, 4.2461340, 4.9205210, 6.2295690", \
                    "3.4968980, 3.5370460, 3.6318590, 3.8314920, 4.2072180, 4.8822340, 6.1915550", \
                    "3.5179970, 3.5578500, 3.6520440, 3.8511150, 4.2265480, 4.9012350, 6.2097500", \
                    "3.6788290, 3.7182070, 3.8111400, 4.0079960, 4.3811820, 5.0542540, 6.3613540", \
                    "4.0801780, 4.1193290, 4.2118300, 4.4075360, 4.7787400, 5.4501460, 6.7562190");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
                    index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
                    values("0.4435300, 0.4620700, 0.5067700, 0.6106100, 0.8530500, 1.4288800, 2.8804500", \
                    "0.4436400, 0.4619300, 0.5068900, 0.6106100, 0.8531200, 1.4290400, 2.8805000", \
                    "0.4434700, 0.4619700, 0.5067800, 0.6106700, 0.8532700, 1.4292000, 2.8804900", \
                    "0.4430200, 0.4615900, 0.5063000, 0.6102100, 0.8528900, 1.4288200, 2.8800600", \
                    "0.4416800, 0.4603100, 0.5049000, 0.6087800, 0.8514000, 1.4272200, 2.8781700", \
                    "0.4405100, 0.4591300, 0.5038000, 0.6075400, 0.8501300, 1.4257100, 2.8760900", \
                    "0.4403600, 0.4585200, 0.5034700, 0.6071500, 0.8497200, 1.4250600, 2.8750700");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
        }
    }

}
