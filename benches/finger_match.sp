finger_match: spread of 100 array fingers around one VBN master
vdda vdda 0 {vdd}
ibias vdda vbn 400u
xmaster vbn vbn 0 0 sg13_lv_nmos w=307.5u l=10u ng=205 as=58.6p ad=58.6p ps=394.9u pd=394.9u
* drains held where the array's sources sit at ss_cold
vdrain d 0 0.37
xf0 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf1 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf2 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf3 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf4 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf5 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf6 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf7 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf8 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf9 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf10 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf11 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf12 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf13 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf14 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf15 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf16 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf17 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf18 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf19 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf20 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf21 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf22 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf23 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf24 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf25 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf26 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf27 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf28 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf29 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf30 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf31 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf32 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf33 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf34 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf35 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf36 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf37 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf38 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf39 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf40 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf41 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf42 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf43 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf44 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf45 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf46 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf47 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf48 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf49 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf50 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf51 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf52 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf53 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf54 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf55 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf56 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf57 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf58 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf59 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf60 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf61 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf62 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf63 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf64 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf65 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf66 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf67 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf68 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf69 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf70 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf71 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf72 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf73 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf74 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf75 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf76 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf77 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf78 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf79 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf80 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf81 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf82 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf83 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf84 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf85 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf86 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf87 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf88 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf89 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf90 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf91 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf92 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf93 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf94 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf95 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf96 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf97 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf98 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
xf99 d vbn 0 0 sg13_lv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.76u pd=3.76u
.control
set num_threads=1
op
let idv = vector(100)
let idv[0] = @n.xf0.nsg13_lv_nmos[ids]
let idv[1] = @n.xf1.nsg13_lv_nmos[ids]
let idv[2] = @n.xf2.nsg13_lv_nmos[ids]
let idv[3] = @n.xf3.nsg13_lv_nmos[ids]
let idv[4] = @n.xf4.nsg13_lv_nmos[ids]
let idv[5] = @n.xf5.nsg13_lv_nmos[ids]
let idv[6] = @n.xf6.nsg13_lv_nmos[ids]
let idv[7] = @n.xf7.nsg13_lv_nmos[ids]
let idv[8] = @n.xf8.nsg13_lv_nmos[ids]
let idv[9] = @n.xf9.nsg13_lv_nmos[ids]
let idv[10] = @n.xf10.nsg13_lv_nmos[ids]
let idv[11] = @n.xf11.nsg13_lv_nmos[ids]
let idv[12] = @n.xf12.nsg13_lv_nmos[ids]
let idv[13] = @n.xf13.nsg13_lv_nmos[ids]
let idv[14] = @n.xf14.nsg13_lv_nmos[ids]
let idv[15] = @n.xf15.nsg13_lv_nmos[ids]
let idv[16] = @n.xf16.nsg13_lv_nmos[ids]
let idv[17] = @n.xf17.nsg13_lv_nmos[ids]
let idv[18] = @n.xf18.nsg13_lv_nmos[ids]
let idv[19] = @n.xf19.nsg13_lv_nmos[ids]
let idv[20] = @n.xf20.nsg13_lv_nmos[ids]
let idv[21] = @n.xf21.nsg13_lv_nmos[ids]
let idv[22] = @n.xf22.nsg13_lv_nmos[ids]
let idv[23] = @n.xf23.nsg13_lv_nmos[ids]
let idv[24] = @n.xf24.nsg13_lv_nmos[ids]
let idv[25] = @n.xf25.nsg13_lv_nmos[ids]
let idv[26] = @n.xf26.nsg13_lv_nmos[ids]
let idv[27] = @n.xf27.nsg13_lv_nmos[ids]
let idv[28] = @n.xf28.nsg13_lv_nmos[ids]
let idv[29] = @n.xf29.nsg13_lv_nmos[ids]
let idv[30] = @n.xf30.nsg13_lv_nmos[ids]
let idv[31] = @n.xf31.nsg13_lv_nmos[ids]
let idv[32] = @n.xf32.nsg13_lv_nmos[ids]
let idv[33] = @n.xf33.nsg13_lv_nmos[ids]
let idv[34] = @n.xf34.nsg13_lv_nmos[ids]
let idv[35] = @n.xf35.nsg13_lv_nmos[ids]
let idv[36] = @n.xf36.nsg13_lv_nmos[ids]
let idv[37] = @n.xf37.nsg13_lv_nmos[ids]
let idv[38] = @n.xf38.nsg13_lv_nmos[ids]
let idv[39] = @n.xf39.nsg13_lv_nmos[ids]
let idv[40] = @n.xf40.nsg13_lv_nmos[ids]
let idv[41] = @n.xf41.nsg13_lv_nmos[ids]
let idv[42] = @n.xf42.nsg13_lv_nmos[ids]
let idv[43] = @n.xf43.nsg13_lv_nmos[ids]
let idv[44] = @n.xf44.nsg13_lv_nmos[ids]
let idv[45] = @n.xf45.nsg13_lv_nmos[ids]
let idv[46] = @n.xf46.nsg13_lv_nmos[ids]
let idv[47] = @n.xf47.nsg13_lv_nmos[ids]
let idv[48] = @n.xf48.nsg13_lv_nmos[ids]
let idv[49] = @n.xf49.nsg13_lv_nmos[ids]
let idv[50] = @n.xf50.nsg13_lv_nmos[ids]
let idv[51] = @n.xf51.nsg13_lv_nmos[ids]
let idv[52] = @n.xf52.nsg13_lv_nmos[ids]
let idv[53] = @n.xf53.nsg13_lv_nmos[ids]
let idv[54] = @n.xf54.nsg13_lv_nmos[ids]
let idv[55] = @n.xf55.nsg13_lv_nmos[ids]
let idv[56] = @n.xf56.nsg13_lv_nmos[ids]
let idv[57] = @n.xf57.nsg13_lv_nmos[ids]
let idv[58] = @n.xf58.nsg13_lv_nmos[ids]
let idv[59] = @n.xf59.nsg13_lv_nmos[ids]
let idv[60] = @n.xf60.nsg13_lv_nmos[ids]
let idv[61] = @n.xf61.nsg13_lv_nmos[ids]
let idv[62] = @n.xf62.nsg13_lv_nmos[ids]
let idv[63] = @n.xf63.nsg13_lv_nmos[ids]
let idv[64] = @n.xf64.nsg13_lv_nmos[ids]
let idv[65] = @n.xf65.nsg13_lv_nmos[ids]
let idv[66] = @n.xf66.nsg13_lv_nmos[ids]
let idv[67] = @n.xf67.nsg13_lv_nmos[ids]
let idv[68] = @n.xf68.nsg13_lv_nmos[ids]
let idv[69] = @n.xf69.nsg13_lv_nmos[ids]
let idv[70] = @n.xf70.nsg13_lv_nmos[ids]
let idv[71] = @n.xf71.nsg13_lv_nmos[ids]
let idv[72] = @n.xf72.nsg13_lv_nmos[ids]
let idv[73] = @n.xf73.nsg13_lv_nmos[ids]
let idv[74] = @n.xf74.nsg13_lv_nmos[ids]
let idv[75] = @n.xf75.nsg13_lv_nmos[ids]
let idv[76] = @n.xf76.nsg13_lv_nmos[ids]
let idv[77] = @n.xf77.nsg13_lv_nmos[ids]
let idv[78] = @n.xf78.nsg13_lv_nmos[ids]
let idv[79] = @n.xf79.nsg13_lv_nmos[ids]
let idv[80] = @n.xf80.nsg13_lv_nmos[ids]
let idv[81] = @n.xf81.nsg13_lv_nmos[ids]
let idv[82] = @n.xf82.nsg13_lv_nmos[ids]
let idv[83] = @n.xf83.nsg13_lv_nmos[ids]
let idv[84] = @n.xf84.nsg13_lv_nmos[ids]
let idv[85] = @n.xf85.nsg13_lv_nmos[ids]
let idv[86] = @n.xf86.nsg13_lv_nmos[ids]
let idv[87] = @n.xf87.nsg13_lv_nmos[ids]
let idv[88] = @n.xf88.nsg13_lv_nmos[ids]
let idv[89] = @n.xf89.nsg13_lv_nmos[ids]
let idv[90] = @n.xf90.nsg13_lv_nmos[ids]
let idv[91] = @n.xf91.nsg13_lv_nmos[ids]
let idv[92] = @n.xf92.nsg13_lv_nmos[ids]
let idv[93] = @n.xf93.nsg13_lv_nmos[ids]
let idv[94] = @n.xf94.nsg13_lv_nmos[ids]
let idv[95] = @n.xf95.nsg13_lv_nmos[ids]
let idv[96] = @n.xf96.nsg13_lv_nmos[ids]
let idv[97] = @n.xf97.nsg13_lv_nmos[ids]
let idv[98] = @n.xf98.nsg13_lv_nmos[ids]
let idv[99] = @n.xf99.nsg13_lv_nmos[ids]
let m = mean(idv)
let sd = sqrt(mean((idv - m)^2))
let sig = 100*sd/m
let iua = 1e6*m
echo "finger_sigma_pct = $&sig"
echo "finger_mean_ua = $&iua"
.endc
.end
