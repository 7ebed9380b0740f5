* access stimulus, written by tools/stimulus.py; do not edit
* processor clock and outputs, each through a kit buffer
vclk_src clk_src 0 pwl(0 0 4.975e-09 0 5.025e-09 {vdd} 9.975e-09 {vdd} 1.0025e-08 0 1.4975e-08 0 1.5025e-08 {vdd} 1.9975e-08 {vdd} 2.0025e-08 0 2.4975e-08 0 2.5025e-08 {vdd} 2.9975e-08 {vdd} 3.0025e-08 0 3.4975e-08 0 3.5025e-08 {vdd} 3.9975e-08 {vdd} 4.0025e-08 0 4.4975e-08 0 4.5025e-08 {vdd} 4.9975e-08 {vdd} 5.0025e-08 0 5.4975e-08 0 5.5025e-08 {vdd} 5.9975e-08 {vdd} 6.0025e-08 0 6.4975e-08 0 6.5025e-08 {vdd} 6.9975e-08 {vdd} 7.0025e-08 0 7.4975e-08 0 7.5025e-08 {vdd} 7.9975e-08 {vdd} 8.0025e-08 0 8.4975e-08 0 8.5025e-08 {vdd} 8.9975e-08 {vdd} 9.0025e-08 0 9.4975e-08 0 9.5025e-08 {vdd} 9.9975e-08 {vdd} 1.00025e-07 0 1.04975e-07 0 1.05025e-07 {vdd} 1.09975e-07 {vdd} 1.10025e-07 0 1.14975e-07 0 1.15025e-07 {vdd} 1.19975e-07 {vdd} 1.20025e-07 0 1.24975e-07 0 1.25025e-07 {vdd} 1.29975e-07 {vdd} 1.30025e-07 0 1.34975e-07 0 1.35025e-07 {vdd} 1.39975e-07 {vdd} 1.40025e-07 0 1.44975e-07 0 1.45025e-07 {vdd} 1.49975e-07 {vdd} 1.50025e-07 0 1.54975e-07 0 1.55025e-07 {vdd} 1.59975e-07 {vdd} 1.60025e-07 0 1.64975e-07 0 1.65025e-07 {vdd} 1.69975e-07 {vdd} 1.70025e-07 0 1.74975e-07 0 1.75025e-07 {vdd} 1.79975e-07 {vdd} 1.80025e-07 0 1.84975e-07 0 1.85025e-07 {vdd} 1.89975e-07 {vdd} 1.90025e-07 0 1.94975e-07 0 1.95025e-07 {vdd} 1.99975e-07 {vdd} 2.00025e-07 0 2.04975e-07 0 2.05025e-07 {vdd} 2.09975e-07 {vdd} 2.10025e-07 0 2.14975e-07 0 2.15025e-07 {vdd} 2.19975e-07 {vdd} 2.20025e-07 0 2.24975e-07 0 2.25025e-07 {vdd} 2.29975e-07 {vdd} 2.30025e-07 0 2.34975e-07 0 2.35025e-07 {vdd} 2.39975e-07 {vdd} 2.40025e-07 0 2.44975e-07 0 2.45025e-07 {vdd} 2.49975e-07 {vdd} 2.50025e-07 0 2.54975e-07 0 2.55025e-07 {vdd} 2.59975e-07 {vdd} 2.60025e-07 0 2.64975e-07 0 2.65025e-07 {vdd} 2.69975e-07 {vdd} 2.70025e-07 0 2.74975e-07 0 2.75025e-07 {vdd} 2.79975e-07 {vdd} 2.80025e-07 0 2.84975e-07 0 2.85025e-07 {vdd} 2.89975e-07 {vdd} 2.90025e-07 0 2.94975e-07 0 2.95025e-07 {vdd} 2.99975e-07 {vdd} 3.00025e-07 0 3.04975e-07 0 3.05025e-07 {vdd} 3.09975e-07 {vdd} 3.10025e-07 0 3.14975e-07 0 3.15025e-07 {vdd} 3.19975e-07 {vdd} 3.20025e-07 0 3.24975e-07 0 3.25025e-07 {vdd} 3.29975e-07 {vdd} 3.30025e-07 0 3.34975e-07 0 3.35025e-07 {vdd} 3.39975e-07 {vdd} 3.40025e-07 0 3.44975e-07 0 3.45025e-07 {vdd} 3.49975e-07 {vdd} 3.50025e-07 0 3.54975e-07 0 3.55025e-07 {vdd} 3.59975e-07 {vdd} 3.60025e-07 0 3.64975e-07 0 3.65025e-07 {vdd} 3.69975e-07 {vdd} 3.70025e-07 0 3.74975e-07 0 3.75025e-07 {vdd} 3.79975e-07 {vdd} 3.80025e-07 0 3.84975e-07 0 3.85025e-07 {vdd} 3.89975e-07 {vdd} 3.90025e-07 0 3.94975e-07 0 3.95025e-07 {vdd} 3.99975e-07 {vdd} 4.00025e-07 0 4.04975e-07 0 4.05025e-07 {vdd} 4.09975e-07 {vdd} 4.10025e-07 0 4.14975e-07 0 4.15025e-07 {vdd} 4.19975e-07 {vdd} 4.20025e-07 0 4.24975e-07 0 4.25025e-07 {vdd} 4.29975e-07 {vdd} 4.30025e-07 0 4.34975e-07 0 4.35025e-07 {vdd} 4.39975e-07 {vdd} 4.40025e-07 0 4.44975e-07 0 4.45025e-07 {vdd} 4.49975e-07 {vdd} 4.50025e-07 0 4.54975e-07 0 4.55025e-07 {vdd} 4.59975e-07 {vdd} 4.60025e-07 0 4.64975e-07 0 4.65025e-07 {vdd} 4.69975e-07 {vdd} 4.70025e-07 0 4.74975e-07 0 4.75025e-07 {vdd} 4.79975e-07 {vdd} 4.80025e-07 0 4.84975e-07 0 4.85025e-07 {vdd} 4.89975e-07 {vdd} 4.90025e-07 0 4.94975e-07 0 4.95025e-07 {vdd} 4.99975e-07 {vdd} 5.00025e-07 0 5.04975e-07 0 5.05025e-07 {vdd} 5.09975e-07 {vdd} 5.10025e-07 0 5.14975e-07 0 5.15025e-07 {vdd} 5.19975e-07 {vdd} 5.20025e-07 0 5.24975e-07 0 5.25025e-07 {vdd} 5.29975e-07 {vdd} 5.30025e-07 0 5.34975e-07 0 5.35025e-07 {vdd} 5.39975e-07 {vdd} 5.40025e-07 0 5.44975e-07 0 5.45025e-07 {vdd} 5.49975e-07 {vdd} 5.50025e-07 0)
xclk_buffer clk clk_src vio 0 sg13g2_buf_8
vrst_n_src rst_n_src 0 pwl(0 0 1.55e-08 0 1.555e-08 {vdd})
xrst_n_buffer rst_n rst_n_src vio 0 sg13g2_buf_1
vreq_src req_src 0 pwl(0 0 2.55e-08 0 2.555e-08 {vdd} 5.355e-07 {vdd} 5.3555e-07 0)
xreq_buffer req req_src vio 0 sg13g2_buf_1
vwe_src we_src 0 pwl(0 0 2.55e-08 0 2.555e-08 {vdd} 3.55e-08 {vdd} 3.555e-08 0 4.55e-08 0 4.555e-08 {vdd} 5.55e-08 {vdd} 5.555e-08 0 6.55e-08 0 6.555e-08 {vdd} 7.55e-08 {vdd} 7.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 9.55e-08 {vdd} 9.555e-08 0 1.055e-07 0 1.0555e-07 {vdd} 1.155e-07 {vdd} 1.1555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.355e-07 {vdd} 1.3555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.555e-07 {vdd} 1.5555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.755e-07 {vdd} 1.7555e-07 0 1.855e-07 0 1.8555e-07 {vdd} 1.955e-07 {vdd} 1.9555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.155e-07 {vdd} 2.1555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.355e-07 {vdd} 2.3555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.555e-07 {vdd} 2.5555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 2.755e-07 {vdd} 2.7555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 2.955e-07 {vdd} 2.9555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.155e-07 {vdd} 3.1555e-07 0 3.255e-07 0 3.2555e-07 {vdd} 3.355e-07 {vdd} 3.3555e-07 0 3.455e-07 0 3.4555e-07 {vdd} 3.555e-07 {vdd} 3.5555e-07 0)
xwe_buffer we we_src vio 0 sg13g2_buf_1
vret_req_src ret_req_src 0 pwl(0 0)
xret_req_buffer ret_req ret_req_src vio 0 sg13g2_buf_1
va0_src a0_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.055e-07 {vdd} 3.0555e-07 0 3.255e-07 0 3.2555e-07 {vdd} 3.755e-07 {vdd} 3.7555e-07 0 3.855e-07 0 3.8555e-07 {vdd} 3.955e-07 {vdd} 3.9555e-07 0 4.055e-07 0 4.0555e-07 {vdd} 4.155e-07 {vdd} 4.1555e-07 0 4.255e-07 0 4.2555e-07 {vdd} 4.355e-07 {vdd} 4.3555e-07 0 4.455e-07 0 4.4555e-07 {vdd} 4.555e-07 {vdd} 4.5555e-07 0 4.655e-07 0 4.6555e-07 {vdd} 4.755e-07 {vdd} 4.7555e-07 0 4.855e-07 0 4.8555e-07 {vdd} 4.955e-07 {vdd} 4.9555e-07 0 5.055e-07 0 5.0555e-07 {vdd} 5.155e-07 {vdd} 5.1555e-07 0 5.255e-07 0 5.2555e-07 {vdd})
xa0_buffer a0 a0_src vio 0 sg13g2_buf_1
va1_src a1_src 0 pwl(0 0 6.55e-08 0 6.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.555e-07 {vdd} 3.5555e-07 0 3.655e-07 0 3.6555e-07 {vdd} 3.755e-07 {vdd} 3.7555e-07 0 3.955e-07 0 3.9555e-07 {vdd} 4.155e-07 {vdd} 4.1555e-07 0 4.355e-07 0 4.3555e-07 {vdd} 4.555e-07 {vdd} 4.5555e-07 0 4.755e-07 0 4.7555e-07 {vdd} 4.955e-07 {vdd} 4.9555e-07 0 5.155e-07 0 5.1555e-07 {vdd})
xa1_buffer a1 a1_src vio 0 sg13g2_buf_1
va2_src a2_src 0 pwl(0 0 1.055e-07 0 1.0555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 3.455e-07 {vdd} 3.4555e-07 0 3.555e-07 0 3.5555e-07 {vdd} 3.655e-07 {vdd} 3.6555e-07 0 4.155e-07 0 4.1555e-07 {vdd} 4.555e-07 {vdd} 4.5555e-07 0 4.955e-07 0 4.9555e-07 {vdd})
xa2_buffer a2 a2_src vio 0 sg13g2_buf_1
va3_src a3_src 0 pwl(0 0 1.855e-07 0 1.8555e-07 {vdd} 3.455e-07 {vdd} 3.4555e-07 0 4.555e-07 0 4.5555e-07 {vdd})
xa3_buffer a3 a3_src vio 0 sg13g2_buf_1
vd0_src d0_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 8.55e-08 {vdd} 8.555e-08 0 1.255e-07 0 1.2555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd0_buffer d0 d0_src vio 0 sg13g2_buf_1
vd1_src d1_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.255e-07 {vdd} 1.2555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd1_buffer d1 d1_src vio 0 sg13g2_buf_1
vd2_src d2_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 2.055e-07 {vdd} 2.0555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd2_buffer d2 d2_src vio 0 sg13g2_buf_1
vd3_src d3_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.055e-07 {vdd} 3.0555e-07 0 3.255e-07 0 3.2555e-07 {vdd} 3.455e-07 {vdd} 3.4555e-07 0)
xd3_buffer d3 d3_src vio 0 sg13g2_buf_1
vd4_src d4_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 8.55e-08 {vdd} 8.555e-08 0 1.255e-07 0 1.2555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd4_buffer d4 d4_src vio 0 sg13g2_buf_1
vd5_src d5_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.255e-07 {vdd} 1.2555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd5_buffer d5 d5_src vio 0 sg13g2_buf_1
vd6_src d6_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 2.055e-07 {vdd} 2.0555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd6_buffer d6 d6_src vio 0 sg13g2_buf_1
vd7_src d7_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.055e-07 {vdd} 3.0555e-07 0 3.255e-07 0 3.2555e-07 {vdd})
xd7_buffer d7 d7_src vio 0 sg13g2_buf_1
vd8_src d8_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 8.55e-08 {vdd} 8.555e-08 0 1.255e-07 0 1.2555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd8_buffer d8 d8_src vio 0 sg13g2_buf_1
vd9_src d9_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.255e-07 {vdd} 1.2555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd9_buffer d9 d9_src vio 0 sg13g2_buf_1
vd10_src d10_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 2.055e-07 {vdd} 2.0555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd10_buffer d10 d10_src vio 0 sg13g2_buf_1
vd11_src d11_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.055e-07 {vdd} 3.0555e-07 0 3.255e-07 0 3.2555e-07 {vdd} 3.455e-07 {vdd} 3.4555e-07 0)
xd11_buffer d11 d11_src vio 0 sg13g2_buf_1
vd12_src d12_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 8.55e-08 {vdd} 8.555e-08 0 1.255e-07 0 1.2555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd12_buffer d12 d12_src vio 0 sg13g2_buf_1
vd13_src d13_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.255e-07 {vdd} 1.2555e-07 0 1.455e-07 0 1.4555e-07 {vdd} 1.655e-07 {vdd} 1.6555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0)
xd13_buffer d13 d13_src vio 0 sg13g2_buf_1
vd14_src d14_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 2.055e-07 {vdd} 2.0555e-07 0 2.255e-07 0 2.2555e-07 {vdd} 2.455e-07 {vdd} 2.4555e-07 0 2.655e-07 0 2.6555e-07 {vdd} 2.855e-07 {vdd} 2.8555e-07 0 3.055e-07 0 3.0555e-07 {vdd} 3.255e-07 {vdd} 3.2555e-07 0 3.455e-07 0 3.4555e-07 {vdd})
xd14_buffer d14 d14_src vio 0 sg13g2_buf_1
vd15_src d15_src 0 pwl(0 0 4.55e-08 0 4.555e-08 {vdd} 6.55e-08 {vdd} 6.555e-08 0 8.55e-08 0 8.555e-08 {vdd} 1.055e-07 {vdd} 1.0555e-07 0 1.255e-07 0 1.2555e-07 {vdd} 1.455e-07 {vdd} 1.4555e-07 0 1.655e-07 0 1.6555e-07 {vdd} 1.855e-07 {vdd} 1.8555e-07 0 2.055e-07 0 2.0555e-07 {vdd} 2.255e-07 {vdd} 2.2555e-07 0 2.455e-07 0 2.4555e-07 {vdd} 2.655e-07 {vdd} 2.6555e-07 0 2.855e-07 0 2.8555e-07 {vdd} 3.055e-07 {vdd} 3.0555e-07 0 3.255e-07 0 3.2555e-07 {vdd})
xd15_buffer d15 d15_src vio 0 sg13g2_buf_1
.param t_stop=5.55e-07
.param t_alt_start=3.5e-08 t_alt_stop=3.55e-07
