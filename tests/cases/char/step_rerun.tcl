tt kolm__and3_static_1 a_rise {{0.1015 0.05 0.01} {0.2 0.0605 0.02}}
