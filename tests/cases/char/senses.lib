/* senses.lib: arcs with their senses and no tables, for char/arc_sense.tcl */
library ("senses") {
    cell ("xor2") {
        pin ("A") { direction : "input" ; }
        pin ("A_N") { direction : "input" ; }
        pin ("B") { direction : "input" ; }
        pin ("B_N") { direction : "input" ; }
        pin ("Q") {
            direction : "output" ;
            function : "(A&B_N)|(A_N&B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
                when : "!B&B_N" ;
            }
            timing () {
                related_pin : "A_N" ;
                timing_sense : "negative_unate" ;
                when : "!B&B_N" ;
            }
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                when : "B&!B_N" ;
            }
            timing () {
                related_pin : "A_N" ;
                timing_sense : "positive_unate" ;
                when : "B&!B_N" ;
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "non_unate" ;
            }
        }
        pin ("Q_N") {
            direction : "output" ;
            function : "(A&B)|(A_N&B_N)" ;
            timing () {
                related_pin : "B_N" ;
                timing_sense : "negative_unate" ;
                when : "A&!A_N" ;
            }
        }
    }
    cell ("and2") {
        pin ("A") { direction : "input" ; }
        pin ("A_N") { direction : "input" ; }
        pin ("B") { direction : "input" ; }
        pin ("B_N") { direction : "input" ; }
        pin ("Q") {
            direction : "output" ;
            function : "(A&B)&!(A_N|B_N)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
            }
            timing () {
                related_pin : "B_N" ;
                timing_sense : "negative_unate" ;
            }
        }
    }
    cell ("s2d") {
        pin ("A") { direction : "input" ; }
        pin ("Q") {
            direction : "output" ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "positive_unate" ;
            }
        }
        pin ("Q_N") {
            direction : "output" ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
            }
        }
    }
}
