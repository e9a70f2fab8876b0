/* The made-up Liberty of the write bench's tests without the latch's
   setup_falling group. */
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
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.05;
        }
    }
}
