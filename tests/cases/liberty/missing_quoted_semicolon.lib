library (broken) {
    time_unit : "1ns" ;
    cell ("small") {
        pin (Y) {
            function : "(!A)" }
    }
}
