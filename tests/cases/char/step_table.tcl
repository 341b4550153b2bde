tt kolm__and3_static_1 a_rise {{0.1 0.05 0.0102} {0.2 0.06 0.02}}
