/* Every construct the reader must take */
library (syntax_check) {
    define (sim_note, library, string) ;
    technology ("cmos") ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    capacitive_load_unit (1.0, "pf") ;
    comment : "a string with ; and : and { inside" ;
    /* a comment
       over two lines */
    sim_note : "continued \
string" ;
    default_max_transition : 1.25 /* ns */ ;
    voltage_map ("VPWR", \
                 1.8) ;
    cell ("small") {
        area : 2.5 ;
        pin (A) {
            direction : input ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
            timing () {
                related_pin : "A" ;
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02") ;
                    values ("1.0, 2.0", \
                            "3.0, 4.0") ;
                }
            }
        }
    };
    repeated : 1 ;
    repeated : 2 ;
}
