library (broken) {
    time_unit : "1ns" ;
    cell ("small") {
        area : 2.5
        cell_leakage_power : 0.1 ;
    }
}
