library ("leakage_case") {
    time_unit : "1ns";
    leakage_power_unit : "1nV";

    cell ("case_inv") {
        leakage_power () {
            when : "A";
            value : 1.5;
        }
    }
}
