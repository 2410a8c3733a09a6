* BANK LOAD ELEMENT
* The other 258 columns of a 260-column bank, each a ws_comp C(V) table in farads at the
* middles of 20 mV cells from 0.34 to 1.46 V (bd for a column at the dark level 1.30 V, bb at
* the bright level 0.50 V), and the wire. v(bank_image) is the fraction of the bank at the
* bright level. The wire is linear and takes what the comparators leave of 20 pF x load for a
* normal image, whose mean column charge over the ramp is bank_mean x 1 V.
.param bank_columns = 258
cbank RAMP 0 C = 'bank_columns * (
+ (1 - v(bank_image)) * pwl(v(RAMP),
+   0.35, bd0, 0.37, bd1, 0.39, bd2, 0.41, bd3, 0.43, bd4, 0.45, bd5, 0.47, bd6,
+   0.49, bd7, 0.51, bd8, 0.53, bd9, 0.55, bd10, 0.57, bd11, 0.59, bd12, 0.61, bd13,
+   0.63, bd14, 0.65, bd15, 0.67, bd16, 0.69, bd17, 0.71, bd18, 0.73, bd19, 0.75, bd20,
+   0.77, bd21, 0.79, bd22, 0.81, bd23, 0.83, bd24, 0.85, bd25, 0.87, bd26, 0.89, bd27,
+   0.91, bd28, 0.93, bd29, 0.95, bd30, 0.97, bd31, 0.99, bd32, 1.01, bd33, 1.03, bd34,
+   1.05, bd35, 1.07, bd36, 1.09, bd37, 1.11, bd38, 1.13, bd39, 1.15, bd40, 1.17, bd41,
+   1.19, bd42, 1.21, bd43, 1.23, bd44, 1.25, bd45, 1.27, bd46, 1.29, bd47, 1.31, bd48,
+   1.33, bd49, 1.35, bd50, 1.37, bd51, 1.39, bd52, 1.41, bd53, 1.43, bd54, 1.45, bd55)
+ + v(bank_image) * pwl(v(RAMP),
+   0.35, bb0, 0.37, bb1, 0.39, bb2, 0.41, bb3, 0.43, bb4, 0.45, bb5, 0.47, bb6,
+   0.49, bb7, 0.51, bb8, 0.53, bb9, 0.55, bb10, 0.57, bb11, 0.59, bb12, 0.61, bb13,
+   0.63, bb14, 0.65, bb15, 0.67, bb16, 0.69, bb17, 0.71, bb18, 0.73, bb19, 0.75, bb20,
+   0.77, bb21, 0.79, bb22, 0.81, bb23, 0.83, bb24, 0.85, bb25, 0.87, bb26, 0.89, bb27,
+   0.91, bb28, 0.93, bb29, 0.95, bb30, 0.97, bb31, 0.99, bb32, 1.01, bb33, 1.03, bb34,
+   1.05, bb35, 1.07, bb36, 1.09, bb37, 1.11, bb38, 1.13, bb39, 1.15, bb40, 1.17, bb41,
+   1.19, bb42, 1.21, bb43, 1.23, bb44, 1.25, bb45, 1.27, bb46, 1.29, bb47, 1.31, bb48,
+   1.33, bb49, 1.35, bb50, 1.37, bb51, 1.39, bb52, 1.41, bb53, 1.43, bb54, 1.45, bb55))'
