/* a small library in the form that fatgate writes, for the matrix report's tests */
library ("fatgate_hd_tt_025C_1v80_svt_b00") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.04, 0.07");
        index_2 ("0.002, 0.008");
    }
    cell ("matrix_mux") {
        area : 5;
        leakage_power () {
            when : "!A&!S";
            value : 0.0041;
        }
        leakage_power () {
            when : "!A&S";
            value : 0.0128;
        }
        leakage_power () {
            when : "A&!S";
            value : 0.0027;
        }
        leakage_power () {
            when : "A&S";
            value : 0.0093;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.0034;
            rise_capacitance : 0.0034;
            fall_capacitance : 0.0031;
        }
        pin ("Y") {
            direction : output;
            function : "(A&!S) | (!A&S)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.031, 0.052", \
                            "0.043, 0.067");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.024, 0.041", \
                            "0.036, 0.058");
                }
            }
            timing () {
                related_pin : "A";
                when : "!S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.301, 0.502", \
                            "0.403, 0.607");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.204, 0.401", \
                            "0.306, 0.508");
                }
            }
            timing () {
                related_pin : "S";
                when : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.045, 0.071", \
                            "0.058, 0.089");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.039, 0.062", \
                            "0.051, 0.077");
                }
            }
            timing () {
                related_pin : "S";
                when : "!A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.049, 0.076", \
                            "0.061, 0.094");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.04, 0.07");
                    index_2 ("0.002, 0.008");
                    values ("0.033, 0.055", \
                            "0.047, 0.072");
                }
            }
        }
    }
}
