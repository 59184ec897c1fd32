library ("header_case") {
    /* a header written for the reader's tests,
       with a comment over two lines */
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_max_transition : 1.2;
    default_operating_conditions : "case_1v50";
    operating_conditions ("case_0v90") {
        voltage : 0.9;
        process : 2;
        temperature : 100;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("case_1v50") {
        voltage : 1.5;
        process : 1;
        temperature : 40;
        tree_type : "balanced_tree";
    }
    normalized_driver_waveform ("waveform_template") {
        index_1("0.02, 0.1, 0.4, 1.2");
        index_2("0, 0.5, 1");
        driver_waveform_name : "ramp";
        values("0, 0.025, 0.05", \
            "0, 0.125, 0.25", \
            "0, 0.5, 1", \
            "0, 1.5, 3");
    }
    voltage_map("VDD", 1.5);
    voltage_map("VSS", 0);
    input_threshold_pct_fall : 45;
    input_threshold_pct_rise : 55;
    nom_process : 1;
    nom_temperature : 40;
    nom_voltage : 1.5;
    output_threshold_pct_fall : 48;
    output_threshold_pct_rise : 52;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10;
    slew_lower_threshold_pct_rise : 30;
    slew_upper_threshold_pct_fall : 90;
    slew_upper_threshold_pct_rise : 70;

    cell ("case_cell") {
        area : 1
        this line is not Liberty and is never read
    }
}
