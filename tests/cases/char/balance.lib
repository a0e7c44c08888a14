/* balance.lib: one dual-rail cell with 3 by 3 delay tables; 0.06 ns and */
/* 5 fF lie between indices, so both are interpolated                     */
library ("balance") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    capacitive_load_unit (1.0, "pf") ;
    lu_table_template ("delay_template_1") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.1, 0.4") ;
        index_2 ("0.001, 0.003, 0.008") ;
    }
    cell ("dcvs_pair_1") {
        pin ("A") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("Q") {
            direction : "output" ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                cell_rise ("delay_template_1") {
                    values ( \
                        "0.100, 0.120, 0.170", \
                        "0.140, 0.160, 0.210", \
                        "0.300, 0.320, 0.370" ) ;
                }
                cell_fall ("delay_template_1") {
                    values ( \
                        "0.090, 0.110, 0.160", \
                        "0.110, 0.130, 0.180", \
                        "0.250, 0.270, 0.320" ) ;
                }
            }
        }
        pin ("Q_N") {
            direction : "output" ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                cell_rise ("delay_template_1") {
                    values ( \
                        "0.100, 0.120, 0.170", \
                        "0.120, 0.140, 0.190", \
                        "0.280, 0.300, 0.350" ) ;
                }
                cell_fall ("delay_template_1") {
                    values ( \
                        "0.080, 0.100, 0.150", \
                        "0.100, 0.120, 0.170", \
                        "0.240, 0.260, 0.310" ) ;
                }
            }
        }
    }
}
