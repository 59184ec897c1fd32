#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub default_max_transition: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub driver_waveform_name: String,
    pub driver_waveform_slews: Vec<f64>,
}
