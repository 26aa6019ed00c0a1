* Written by bench/int1_pattern.py from its cycle table; edit that script, not this file.
vinp vinp_src 0 pwl(0.00n {vcm + (0)*vref/2} 987.50n {vcm + (0)*vref/2} 987.60n {vcm + (-1)*vref/2} 1087.50n {vcm + (-1)*vref/2} 1087.60n {vcm + (1)*vref/2} 1137.50n {vcm + (1)*vref/2} 1137.60n {vcm + (-1)*vref/2} 1187.50n {vcm + (-1)*vref/2} 1187.60n {vcm + (1)*vref/2} 1387.50n {vcm + (1)*vref/2} 1387.60n {vcm + (-1)*vref/2} 1437.50n {vcm + (-1)*vref/2} 1437.60n {vcm + (1)*vref/2} 1487.50n {vcm + (1)*vref/2} 1487.60n {vcm + (-1)*vref/2} 1587.50n {vcm + (-1)*vref/2} 1587.60n {vcm + (-0.2)*vref/2} 1637.50n {vcm + (-0.2)*vref/2} 1637.60n {vcm + (0.2)*vref/2} 1687.50n {vcm + (0.2)*vref/2} 1687.60n {vcm + (-0.32)*vref/2} 1737.50n {vcm + (-0.32)*vref/2} 1737.60n {vcm + (0.32)*vref/2} 1787.50n {vcm + (0.32)*vref/2} 1787.60n {vcm + (0.52)*vref/2} 1837.50n {vcm + (0.52)*vref/2} 1837.60n {vcm + (-0.52)*vref/2} 1887.50n {vcm + (-0.52)*vref/2} 1887.60n {vcm + (-0.72)*vref/2} 1937.50n {vcm + (-0.72)*vref/2} 1937.60n {vcm + (0.72)*vref/2} 1987.50n {vcm + (0.72)*vref/2} 1987.60n {vcm + (-0.2)*vref/2})
vinn vinn_src 0 pwl(0.00n {vcm - (0)*vref/2} 987.50n {vcm - (0)*vref/2} 987.60n {vcm - (-1)*vref/2} 1087.50n {vcm - (-1)*vref/2} 1087.60n {vcm - (1)*vref/2} 1137.50n {vcm - (1)*vref/2} 1137.60n {vcm - (-1)*vref/2} 1187.50n {vcm - (-1)*vref/2} 1187.60n {vcm - (1)*vref/2} 1387.50n {vcm - (1)*vref/2} 1387.60n {vcm - (-1)*vref/2} 1437.50n {vcm - (-1)*vref/2} 1437.60n {vcm - (1)*vref/2} 1487.50n {vcm - (1)*vref/2} 1487.60n {vcm - (-1)*vref/2} 1587.50n {vcm - (-1)*vref/2} 1587.60n {vcm - (-0.2)*vref/2} 1637.50n {vcm - (-0.2)*vref/2} 1637.60n {vcm - (0.2)*vref/2} 1687.50n {vcm - (0.2)*vref/2} 1687.60n {vcm - (-0.32)*vref/2} 1737.50n {vcm - (-0.32)*vref/2} 1737.60n {vcm - (0.32)*vref/2} 1787.50n {vcm - (0.32)*vref/2} 1787.60n {vcm - (0.52)*vref/2} 1837.50n {vcm - (0.52)*vref/2} 1837.60n {vcm - (-0.52)*vref/2} 1887.50n {vcm - (-0.52)*vref/2} 1887.60n {vcm - (-0.72)*vref/2} 1937.50n {vcm - (-0.72)*vref/2} 1937.60n {vcm - (0.72)*vref/2} 1987.50n {vcm - (0.72)*vref/2} 1987.60n {vcm - (-0.2)*vref/2})
vd d_src 0 pwl(0.00n {(0)*vdd} 1112.50n {(0)*vdd} 1112.60n {(1)*vdd} 1162.50n {(1)*vdd} 1162.60n {(0)*vdd} 1212.50n {(0)*vdd} 1212.60n {(1)*vdd} 1412.50n {(1)*vdd} 1412.60n {(0)*vdd} 1462.50n {(0)*vdd} 1462.60n {(1)*vdd} 1512.50n {(1)*vdd} 1512.60n {(0)*vdd} 1662.50n {(0)*vdd} 1662.60n {(1)*vdd} 1762.50n {(1)*vdd} 1762.60n {(0)*vdd} 1862.50n {(0)*vdd} 1862.60n {(1)*vdd} 1962.50n {(1)*vdd} 1962.60n {(0)*vdd})
vrst rst_src 0 pwl(0 {vdd} 1000.30n {vdd} 1000.40n 0)
vclk clk_src 0 pwl(0.00n 0 700.00n 0 700.20n {vdd} 725.00n {vdd} 725.20n 0 750.00n 0 750.20n {vdd} 775.00n {vdd} 775.20n 0 800.00n 0 800.20n {vdd} 825.00n {vdd} 825.20n 0 850.00n 0 850.20n {vdd} 875.00n {vdd} 875.20n 0 900.00n 0 900.20n {vdd} 925.00n {vdd} 925.20n 0 950.00n 0 950.20n {vdd} 975.00n {vdd} 975.20n 0 1000.00n 0 1000.20n {vdd} 1025.00n {vdd} 1025.20n 0 1050.00n 0 1050.20n {vdd} 1075.00n {vdd} 1075.20n 0 1100.00n 0 1100.20n {vdd} 1125.00n {vdd} 1125.20n 0 1150.00n 0 1150.20n {vdd} 1175.00n {vdd} 1175.20n 0 1200.00n 0 1200.20n {vdd} 1225.00n {vdd} 1225.20n 0 1250.00n 0 1250.20n {vdd} 1275.00n {vdd} 1275.20n 0 1300.00n 0 1300.20n {vdd} 1325.00n {vdd} 1325.20n 0 1350.00n 0 1350.20n {vdd} 1375.00n {vdd} 1375.20n 0 1400.00n 0 1400.20n {vdd} 1425.00n {vdd} 1425.20n 0 1450.00n 0 1450.20n {vdd} 1475.00n {vdd} 1475.20n 0 1500.00n 0 1500.20n {vdd} 1525.00n {vdd} 1525.20n 0 1550.00n 0 1550.20n {vdd} 1575.00n {vdd} 1575.20n 0 1600.00n 0 1600.20n {vdd} 1625.00n {vdd} 1625.20n 0 1650.00n 0 1650.20n {vdd} 1675.00n {vdd} 1675.20n 0 1700.00n 0 1700.20n {vdd} 1725.00n {vdd} 1725.20n 0 1750.00n 0 1750.20n {vdd} 1775.00n {vdd} 1775.20n 0 1800.00n 0 1800.20n {vdd} 1825.00n {vdd} 1825.20n 0 1850.00n 0 1850.20n {vdd} 1875.00n {vdd} 1875.20n 0 1900.00n 0 1900.20n {vdd} 1925.00n {vdd} 1925.20n 0 1950.00n 0 1950.20n {vdd} 1975.00n {vdd} 1975.20n 0 2000.00n 0 2000.20n {vdd} 2025.00n {vdd} 2025.20n 0)
