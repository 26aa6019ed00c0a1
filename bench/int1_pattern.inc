* Written by bench/int1_pattern.py from its cycle table; edit that script, not this file.
vinp vinp_src 0 pwl(0.00n {vcm + (0)*vref/2} 1187.50n {vcm + (0)*vref/2} 1187.60n {vcm + (-1)*vref/2} 1287.50n {vcm + (-1)*vref/2} 1287.60n {vcm + (1)*vref/2} 1337.50n {vcm + (1)*vref/2} 1337.60n {vcm + (-1)*vref/2} 1387.50n {vcm + (-1)*vref/2} 1387.60n {vcm + (1)*vref/2} 1437.50n {vcm + (1)*vref/2} 1437.60n {vcm + (-1)*vref/2} 1487.50n {vcm + (-1)*vref/2} 1487.60n {vcm + (1)*vref/2} 1537.50n {vcm + (1)*vref/2} 1537.60n {vcm + (-1)*vref/2} 1587.50n {vcm + (-1)*vref/2} 1587.60n {vcm + (1)*vref/2} 1637.50n {vcm + (1)*vref/2} 1637.60n {vcm + (-1)*vref/2} 1687.50n {vcm + (-1)*vref/2} 1687.60n {vcm + (1)*vref/2} 1887.50n {vcm + (1)*vref/2} 1887.60n {vcm + (-1)*vref/2} 1937.50n {vcm + (-1)*vref/2} 1937.60n {vcm + (1)*vref/2} 1987.50n {vcm + (1)*vref/2} 1987.60n {vcm + (-1)*vref/2} 2037.50n {vcm + (-1)*vref/2} 2037.60n {vcm + (1)*vref/2} 2087.50n {vcm + (1)*vref/2} 2087.60n {vcm + (-1)*vref/2} 2137.50n {vcm + (-1)*vref/2} 2137.60n {vcm + (1)*vref/2} 2187.50n {vcm + (1)*vref/2} 2187.60n {vcm + (-1)*vref/2} 2237.50n {vcm + (-1)*vref/2} 2237.60n {vcm + (1)*vref/2} 2287.50n {vcm + (1)*vref/2} 2287.60n {vcm + (-1)*vref/2} 2387.50n {vcm + (-1)*vref/2} 2387.60n {vcm + (-0.2)*vref/2} 2437.50n {vcm + (-0.2)*vref/2} 2437.60n {vcm + (0.2)*vref/2} 2537.50n {vcm + (0.2)*vref/2} 2537.60n {vcm + (-0.2)*vref/2} 2587.50n {vcm + (-0.2)*vref/2} 2587.60n {vcm + (0.32)*vref/2} 2637.50n {vcm + (0.32)*vref/2} 2637.60n {vcm + (-0.32)*vref/2} 2737.50n {vcm + (-0.32)*vref/2} 2737.60n {vcm + (0.32)*vref/2} 2787.50n {vcm + (0.32)*vref/2} 2787.60n {vcm + (0.52)*vref/2} 2837.50n {vcm + (0.52)*vref/2} 2837.60n {vcm + (-0.52)*vref/2} 2937.50n {vcm + (-0.52)*vref/2} 2937.60n {vcm + (0.52)*vref/2} 2987.50n {vcm + (0.52)*vref/2} 2987.60n {vcm + (0.72)*vref/2} 3037.50n {vcm + (0.72)*vref/2} 3037.60n {vcm + (-0.72)*vref/2} 3137.50n {vcm + (-0.72)*vref/2} 3137.60n {vcm + (0.72)*vref/2})
vinn vinn_src 0 pwl(0.00n {vcm - (0)*vref/2} 1187.50n {vcm - (0)*vref/2} 1187.60n {vcm - (-1)*vref/2} 1287.50n {vcm - (-1)*vref/2} 1287.60n {vcm - (1)*vref/2} 1337.50n {vcm - (1)*vref/2} 1337.60n {vcm - (-1)*vref/2} 1387.50n {vcm - (-1)*vref/2} 1387.60n {vcm - (1)*vref/2} 1437.50n {vcm - (1)*vref/2} 1437.60n {vcm - (-1)*vref/2} 1487.50n {vcm - (-1)*vref/2} 1487.60n {vcm - (1)*vref/2} 1537.50n {vcm - (1)*vref/2} 1537.60n {vcm - (-1)*vref/2} 1587.50n {vcm - (-1)*vref/2} 1587.60n {vcm - (1)*vref/2} 1637.50n {vcm - (1)*vref/2} 1637.60n {vcm - (-1)*vref/2} 1687.50n {vcm - (-1)*vref/2} 1687.60n {vcm - (1)*vref/2} 1887.50n {vcm - (1)*vref/2} 1887.60n {vcm - (-1)*vref/2} 1937.50n {vcm - (-1)*vref/2} 1937.60n {vcm - (1)*vref/2} 1987.50n {vcm - (1)*vref/2} 1987.60n {vcm - (-1)*vref/2} 2037.50n {vcm - (-1)*vref/2} 2037.60n {vcm - (1)*vref/2} 2087.50n {vcm - (1)*vref/2} 2087.60n {vcm - (-1)*vref/2} 2137.50n {vcm - (-1)*vref/2} 2137.60n {vcm - (1)*vref/2} 2187.50n {vcm - (1)*vref/2} 2187.60n {vcm - (-1)*vref/2} 2237.50n {vcm - (-1)*vref/2} 2237.60n {vcm - (1)*vref/2} 2287.50n {vcm - (1)*vref/2} 2287.60n {vcm - (-1)*vref/2} 2387.50n {vcm - (-1)*vref/2} 2387.60n {vcm - (-0.2)*vref/2} 2437.50n {vcm - (-0.2)*vref/2} 2437.60n {vcm - (0.2)*vref/2} 2537.50n {vcm - (0.2)*vref/2} 2537.60n {vcm - (-0.2)*vref/2} 2587.50n {vcm - (-0.2)*vref/2} 2587.60n {vcm - (0.32)*vref/2} 2637.50n {vcm - (0.32)*vref/2} 2637.60n {vcm - (-0.32)*vref/2} 2737.50n {vcm - (-0.32)*vref/2} 2737.60n {vcm - (0.32)*vref/2} 2787.50n {vcm - (0.32)*vref/2} 2787.60n {vcm - (0.52)*vref/2} 2837.50n {vcm - (0.52)*vref/2} 2837.60n {vcm - (-0.52)*vref/2} 2937.50n {vcm - (-0.52)*vref/2} 2937.60n {vcm - (0.52)*vref/2} 2987.50n {vcm - (0.52)*vref/2} 2987.60n {vcm - (0.72)*vref/2} 3037.50n {vcm - (0.72)*vref/2} 3037.60n {vcm - (-0.72)*vref/2} 3137.50n {vcm - (-0.72)*vref/2} 3137.60n {vcm - (0.72)*vref/2})
vd d_src 0 pwl(0.00n {(0)*vdd} 1312.50n {(0)*vdd} 1312.60n {(1)*vdd} 1362.50n {(1)*vdd} 1362.60n {(0)*vdd} 1412.50n {(0)*vdd} 1412.60n {(1)*vdd} 1462.50n {(1)*vdd} 1462.60n {(0)*vdd} 1512.50n {(0)*vdd} 1512.60n {(1)*vdd} 1562.50n {(1)*vdd} 1562.60n {(0)*vdd} 1612.50n {(0)*vdd} 1612.60n {(1)*vdd} 1662.50n {(1)*vdd} 1662.60n {(0)*vdd} 1712.50n {(0)*vdd} 1712.60n {(1)*vdd} 1912.50n {(1)*vdd} 1912.60n {(0)*vdd} 1962.50n {(0)*vdd} 1962.60n {(1)*vdd} 2012.50n {(1)*vdd} 2012.60n {(0)*vdd} 2062.50n {(0)*vdd} 2062.60n {(1)*vdd} 2112.50n {(1)*vdd} 2112.60n {(0)*vdd} 2162.50n {(0)*vdd} 2162.60n {(1)*vdd} 2212.50n {(1)*vdd} 2212.60n {(0)*vdd} 2262.50n {(0)*vdd} 2262.60n {(1)*vdd} 2312.50n {(1)*vdd} 2312.60n {(0)*vdd} 2462.50n {(0)*vdd} 2462.60n {(1)*vdd} 2562.50n {(1)*vdd} 2562.60n {(0)*vdd} 2662.50n {(0)*vdd} 2662.60n {(1)*vdd} 2762.50n {(1)*vdd} 2762.60n {(0)*vdd} 2862.50n {(0)*vdd} 2862.60n {(1)*vdd} 2962.50n {(1)*vdd} 2962.60n {(0)*vdd} 3062.50n {(0)*vdd} 3062.60n {(1)*vdd} 3162.50n {(1)*vdd} 3162.60n {(0)*vdd})
vrst rst_src 0 pwl(0 {vdd} 1200.30n {vdd} 1200.40n 0)
