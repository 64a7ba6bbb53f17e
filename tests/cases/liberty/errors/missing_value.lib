library (e8) {
    time_unit : ;
}
