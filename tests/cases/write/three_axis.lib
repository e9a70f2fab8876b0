/* Two made-up constraint tables of f = 1000 r c l + r, where r is the
   related pin transition, c the constrained pin transition and l the
   load, both in ns and pF. The first has its axes in the usual order,
   the second names them the other way round in its template. A
   multilinear f is reproduced exactly between the table points, so
   f(0.2, 0.3, 0.02) = 1.2 + 0.2 = 1.4 is the value of both there. */
library ("three_axis") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("ordered") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        variable_3 : related_out_total_output_net_capacitance;
    }
    lu_table_template ("swapped") {
        variable_1 : related_out_total_output_net_capacitance;
        variable_2 : constrained_pin_transition;
        variable_3 : related_pin_transition;
        index_3 ("0.1, 0.3");
    }
    cell ("uxret_hv__dicelatch_1") {
        pin ("D") {
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "setup_falling";
                rise_constraint ("ordered") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.2, 0.6");
                    index_3 ("0.01, 0.05");
                    values ("0.3, 1.1", "0.7, 3.1", \
                            "0.9, 3.3", "2.1, 9.3");
                }
                fall_constraint ("swapped") {
                    index_1 ("0.01, 0.05");
                    index_2 ("0.2, 0.6");
                    values ("0.3, 0.9", "0.7, 2.1", \
                            "1.1, 3.3", "3.1, 9.3");
                }
            }
        }
    }
}
