library (broken) {
    time_unit : "1ns" ;
    cell ("small") {
        area : 2.5 ;
        pin (A) {
            direction : input ;
        }
}
