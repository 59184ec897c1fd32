library ("test_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.1");
    }
    cell ("test_inv") {
        area : 2.5;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.02, 0.6", "0.2, 0.9");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.015, 0.4", "0.15, 0.7");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.02, 0.8", "0.3, 1.2");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.015, 0.6", "0.2, 0.9");
                }
            }
        }
    }
}
