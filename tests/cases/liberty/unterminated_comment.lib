library (broken) {
    time_unit : "1ns" ;
    /* this comment is not closed
    cell ("small") {
        area : 2.5 ;
    }
}
