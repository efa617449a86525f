library (broken) {
    time_unit : "1ns" ;
    voltage_map ("VPWR", 1.8)
    voltage_map ("VGND", 0.0) ;
}
