/* hand-written case: one inverter whose table template puts the load on index_1 */
library ("nokit_swapped") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("load_slew_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("nokit_inv_swapped") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("load_slew_2_2") {
                    index_1("0.0010000000, 0.0050000000");
                    index_2("0.0200000000, 0.1000000000");
                    values("0.0200000000, 0.0400000000", "0.0500000000, 0.0800000000");
                }
                cell_rise ("load_slew_2_2") {
                    index_1("0.0010000000, 0.0050000000");
                    index_2("0.0200000000, 0.1000000000");
                    values("0.0300000000, 0.0500000000", "0.0600000000, 0.0900000000");
                }
                fall_transition ("load_slew_2_2") {
                    index_1("0.0010000000, 0.0050000000");
                    index_2("0.0200000000, 0.1000000000");
                    values("0.0150000000, 0.0200000000", "0.0450000000, 0.0500000000");
                }
                rise_transition ("load_slew_2_2") {
                    index_1("0.0010000000, 0.0050000000");
                    index_2("0.0200000000, 0.1000000000");
                    values("0.0250000000, 0.0300000000", "0.0700000000, 0.0750000000");
                }
            }
        }
    }
}
