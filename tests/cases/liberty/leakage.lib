library ("leakage_case") {
    time_unit : "1ns";
    leakage_power_unit : "1pW";
    capacitive_load_unit(1, "pf");

    cell ("case_inv") {
        leakage_power () {
            value : 2.5;
            when : "!A";
        }
        leakage_power () {
            when : "A";
            value : 0.75;
        }
        area : 1;
    }
    cell ("case_repeated") {
        leakage_power () {
            when : "A";
            value : 1.5;
        }
        leakage_power () {
            when : "!A";
            value : 0.5;
        }
        leakage_power () {
            when : "A";
            value : 1.5;
        }
    }
    cell ("case_no_leakage") {
        area : 1;
    }
    cell ("case_no_value") {
        leakage_power () {
            when : "A";
        }
    }
    cell ("case_no_when") {
        leakage_power () {
            value : 1.5;
        }
    }
    cell ("case_word") {
        leakage_power () {
            when : "A";
            value : "high";
        }
    }
    cell ("case_twice") {
        leakage_power () {
            when : "A";
            value : 1.5;
        }
    }
    cell ("case_twice") {
        leakage_power () {
            when : "A";
            value : 1.5;
        }
    }
}
