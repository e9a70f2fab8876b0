/* A made-up Liberty of uxret_hv__dicelatch_1 at tt_025C_3v30 for the write
   bench's tests. Its figures are plausible, not characterised. */
library ("uxret_hv__tt_025C_3v30") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 3.3;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        variable_3 : related_out_total_output_net_capacitance;
    }
    lu_table_template ("pulse_template") {
        variable_1 : related_pin_transition;
        variable_2 : related_out_total_output_net_capacitance;
    }
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("uxret_hv__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.085");
                    values("0.02, 0.7", \
                           "0.12, 0.8");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.085");
                    values("0.03, 1.2", \
                           "0.23, 1.4");
                }
            }
        }
    }
    cell ("uxret_hv__dicelatch_1") {
        area : 39.072;
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.004;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "setup_falling";
                rise_constraint ("constraint_template") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.01, 0.2, 1.5");
                    index_3("0.0005, 0.05");
                    values("0.06, 0.26", "0.08, 0.28", "0.2, 0.4", \
                           "0.05, 0.25", "0.07, 0.27", "0.19, 0.39", \
                           "0.03, 0.22", "0.05, 0.24", "0.17, 0.36");
                }
                fall_constraint ("constraint_template") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.01, 0.2, 1.5");
                    index_3("0.0005, 0.05");
                    values("0.05, 0.2", "0.07, 0.22", "0.18, 0.33", \
                           "0.04, 0.19", "0.06, 0.21", "0.17, 0.32", \
                           "0.02, 0.16", "0.04, 0.18", "0.15, 0.3");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.01, 0.2, 1.5");
                    index_3("0.0005, 0.05");
                    values("0.02, 0.04", "0.01, 0.03", "-0.02, 0", \
                           "0.04, 0.06", "0.03, 0.05", "0, 0.02", \
                           "0.08, 0.1", "0.07, 0.09", "0.04, 0.06");
                }
                fall_constraint ("constraint_template") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.01, 0.2, 1.5");
                    index_3("0.0005, 0.05");
                    values("0.02, 0.05", "0.01, 0.04", "-0.02, 0.01", \
                           "0.04, 0.07", "0.03, 0.06", "0, 0.03", \
                           "0.08, 0.1", "0.07, 0.1", "0.04, 0.07");
                }
            }
        }
        pin ("D_N") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.003;
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_template") {
                    index_1("0.01, 0.2, 1.5");
                    index_2("0.0005, 0.05");
                    values("0.15, 0.38", "0.17, 0.4", "0.25, 0.45");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.05;
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.05");
                    values("0.12, 0.6", \
                           "0.32, 0.9");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.05;
        }
    }
}
