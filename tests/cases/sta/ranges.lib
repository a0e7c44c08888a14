/* ranges.lib: two cells with 3 by 3 tables for the table range check */
library ("ranges") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    capacitive_load_unit (1.0, "pf") ;
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    nom_process : 1.0 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.1, 1.0") ;
        index_2 ("0.001, 0.01, 0.05") ;
    }
    cell ("tie") {
        area : 1.0 ;
        pin ("HI") {
            direction : "output" ;
            function : "1" ;
        }
    }
    cell ("gate") {
        area : 2.0 ;
        pin ("A") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("B") {
            direction : "input" ;
            capacitance : 0.002 ;
        }
        pin ("Q") {
            direction : "output" ;
            function : "A&B" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_template") {
                    values ( \
                        "0.10, 0.15, 0.30", \
                        "0.12, 0.17, 0.32", \
                        "0.30, 0.35, 0.50" ) ;
                }
                rise_transition ("delay_template") {
                    values ( \
                        "0.05, 0.10, 0.40", \
                        "0.06, 0.11, 0.41", \
                        "0.10, 0.15, 0.45" ) ;
                }
                cell_fall ("delay_template") {
                    values ( \
                        "0.10, 0.15, 0.30", \
                        "0.12, 0.17, 0.32", \
                        "0.30, 0.35, 0.50" ) ;
                }
                fall_transition ("delay_template") {
                    values ( \
                        "0.05, 0.10, 0.40", \
                        "0.06, 0.11, 0.41", \
                        "0.10, 0.15, 0.45" ) ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "positive_unate" ;
                timing_type : "combinational" ;
                cell_rise ("delay_template") {
                    values ( \
                        "0.10, 0.15, 0.30", \
                        "0.12, 0.17, 0.32", \
                        "0.30, 0.35, 0.50" ) ;
                }
                rise_transition ("delay_template") {
                    values ( \
                        "0.05, 0.10, 0.40", \
                        "0.06, 0.11, 0.41", \
                        "0.10, 0.15, 0.45" ) ;
                }
                cell_fall ("delay_template") {
                    values ( \
                        "0.10, 0.15, 0.30", \
                        "0.12, 0.17, 0.32", \
                        "0.30, 0.35, 0.50" ) ;
                }
                fall_transition ("delay_template") {
                    values ( \
                        "0.05, 0.10, 0.40", \
                        "0.06, 0.11, 0.41", \
                        "0.10, 0.15, 0.45" ) ;
                }
            }
        }
    }
}
