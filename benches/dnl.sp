* dnl: each ladder through its 64 codes, trips from the output edges on 20 nA/us ramps
* Typed out by benches/dnl_deck.py. A code changes while the input sits 0.6 uA beyond the
* other trip, so no switch charge can flip the state, then the input ramps through the trip.
.include spice/trip_top.spice
.include benches/fixture.spice
.param dvdd={2.4-vdd}

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}
vdigital dvdd 0 {dvdd}
xiref vddb 0 irefb iref_source
viref irefb iref 0

* photodiode signal in uA; sweep is 0 while ladder A is stepped, 1 for ladder B
vsig sig 0 pwl(0u -0.6 9u -0.6 10.5u -0.034375 14.5u 0.045625 16u -0.6 17u -0.6 18.5u -0.01875 22.5u 0.06125 24u -0.6 25u -0.6 26.5u -0.003125 30.5u 0.076875 32u -0.6 33u -0.6 34.5u 0.0125 38.5u 0.0925 40u -0.6 41u -0.6 42.5u 0.028125 46.5u 0.108125 48u -0.6 49u -0.6 50.5u 0.04375 54.5u 0.12375 56u -0.6 57u -0.6 58.5u 0.059375 62.5u 0.139375 64u -0.6 65u -0.6 66.5u 0.075 70.5u 0.155 72u -0.6 73u -0.6 74.5u 0.090625 78.5u 0.170625 80u -0.6 81u -0.6 82.5u 0.10625 86.5u 0.18625 88u -0.6 89u -0.6 90.5u 0.121875 94.5u 0.201875 96u -0.6 97u -0.6 98.5u 0.1375 102.5u 0.2175 104u -0.6 105u -0.6 106.5u 0.153125 110.5u 0.233125 112u -0.6 113u -0.6 114.5u 0.16875 118.5u 0.24875 120u -0.6 121u -0.6 122.5u 0.184375 126.5u 0.264375 128u -0.6 129u -0.6 130.5u 0.2 134.5u 0.28 136u -0.6 137u -0.6 138.5u 0.215625 142.5u 0.295625 144u -0.6 145u -0.6 146.5u 0.23125 150.5u 0.31125 152u -0.6 153u -0.6 154.5u 0.246875 158.5u 0.326875 160u -0.6 161u -0.6 162.5u 0.2625 166.5u 0.3425 168u -0.6 169u -0.6 170.5u 0.278125 174.5u 0.358125 176u -0.6 177u -0.6 178.5u 0.29375 182.5u 0.37375 184u -0.6 185u -0.6 186.5u 0.309375 190.5u 0.389375 192u -0.6 193u -0.6 194.5u 0.325 198.5u 0.405 200u -0.6 201u -0.6 202.5u 0.340625 206.5u 0.420625 208u -0.6 209u -0.6 210.5u 0.35625 214.5u 0.43625 216u -0.6 217u -0.6 218.5u 0.371875 222.5u 0.451875 224u -0.6 225u -0.6 226.5u 0.3875 230.5u 0.4675 232u -0.6 233u -0.6 234.5u 0.403125 238.5u 0.483125 240u -0.6 241u -0.6 242.5u 0.41875 246.5u 0.49875 248u -0.6 249u -0.6 250.5u 0.434375 254.5u 0.514375 256u -0.6 257u -0.6 258.5u 0.45 262.5u 0.53 264u -0.6 265u -0.6 266.5u 0.465625 270.5u 0.545625 272u -0.6 273u -0.6 274.5u 0.48125 278.5u 0.56125 280u -0.6 281u -0.6 282.5u 0.496875 286.5u 0.576875 288u -0.6 289u -0.6 290.5u 0.5125 294.5u 0.5925 296u -0.6 297u -0.6 298.5u 0.528125 302.5u 0.608125 304u -0.6 305u -0.6 306.5u 0.54375 310.5u 0.62375 312u -0.6 313u -0.6 314.5u 0.559375 318.5u 0.639375 320u -0.6 321u -0.6 322.5u 0.575 326.5u 0.655 328u -0.6 329u -0.6 330.5u 0.590625 334.5u 0.670625 336u -0.6 337u -0.6 338.5u 0.60625 342.5u 0.68625 344u -0.6 345u -0.6 346.5u 0.621875 350.5u 0.701875 352u -0.6 353u -0.6 354.5u 0.6375 358.5u 0.7175 360u -0.6 361u -0.6 362.5u 0.653125 366.5u 0.733125 368u -0.6 369u -0.6 370.5u 0.66875 374.5u 0.74875 376u -0.6 377u -0.6 378.5u 0.684375 382.5u 0.764375 384u -0.6 385u -0.6 386.5u 0.7 390.5u 0.78 392u -0.6 393u -0.6 394.5u 0.715625 398.5u 0.795625 400u -0.6 401u -0.6 402.5u 0.73125 406.5u 0.81125 408u -0.6 409u -0.6 410.5u 0.746875 414.5u 0.826875 416u -0.6 417u -0.6 418.5u 0.7625 422.5u 0.8425 424u -0.6 425u -0.6 426.5u 0.778125 430.5u 0.858125 432u -0.6 433u -0.6 434.5u 0.79375 438.5u 0.87375 440u -0.6 441u -0.6 442.5u 0.809375 446.5u 0.889375 448u -0.6 449u -0.6 450.5u 0.825 454.5u 0.905 456u -0.6 457u -0.6 458.5u 0.840625 462.5u 0.920625 464u -0.6 465u -0.6 466.5u 0.85625 470.5u 0.93625 472u -0.6 473u -0.6 474.5u 0.871875 478.5u 0.951875 480u -0.6 481u -0.6 482.5u 0.8875 486.5u 0.9675 488u -0.6 489u -0.6 490.5u 0.903125 494.5u 0.983125 496u -0.6 497u -0.6 498.5u 0.91875 502.5u 0.99875 504u -0.6 505u -0.6 506.5u 0.934375 510.5u 1.01438 512u -0.6 513u -0.6 514.5u 0.95 518.5u 1.03 520u -0.6 526u -0.6 527u 0.6 529u 0.6 530.5u 0.034375 534.5u -0.045625 536u 0.6 537u 0.6 538.5u 0.01875 542.5u -0.06125 544u 0.6 545u 0.6 546.5u 0.003125 550.5u -0.076875 552u 0.6 553u 0.6 554.5u -0.0125 558.5u -0.0925 560u 0.6 561u 0.6 562.5u -0.028125 566.5u -0.108125 568u 0.6 569u 0.6 570.5u -0.04375 574.5u -0.12375 576u 0.6 577u 0.6 578.5u -0.059375 582.5u -0.139375 584u 0.6 585u 0.6 586.5u -0.075 590.5u -0.155 592u 0.6 593u 0.6 594.5u -0.090625 598.5u -0.170625 600u 0.6 601u 0.6 602.5u -0.10625 606.5u -0.18625 608u 0.6 609u 0.6 610.5u -0.121875 614.5u -0.201875 616u 0.6 617u 0.6 618.5u -0.1375 622.5u -0.2175 624u 0.6 625u 0.6 626.5u -0.153125 630.5u -0.233125 632u 0.6 633u 0.6 634.5u -0.16875 638.5u -0.24875 640u 0.6 641u 0.6 642.5u -0.184375 646.5u -0.264375 648u 0.6 649u 0.6 650.5u -0.2 654.5u -0.28 656u 0.6 657u 0.6 658.5u -0.215625 662.5u -0.295625 664u 0.6 665u 0.6 666.5u -0.23125 670.5u -0.31125 672u 0.6 673u 0.6 674.5u -0.246875 678.5u -0.326875 680u 0.6 681u 0.6 682.5u -0.2625 686.5u -0.3425 688u 0.6 689u 0.6 690.5u -0.278125 694.5u -0.358125 696u 0.6 697u 0.6 698.5u -0.29375 702.5u -0.37375 704u 0.6 705u 0.6 706.5u -0.309375 710.5u -0.389375 712u 0.6 713u 0.6 714.5u -0.325 718.5u -0.405 720u 0.6 721u 0.6 722.5u -0.340625 726.5u -0.420625 728u 0.6 729u 0.6 730.5u -0.35625 734.5u -0.43625 736u 0.6 737u 0.6 738.5u -0.371875 742.5u -0.451875 744u 0.6 745u 0.6 746.5u -0.3875 750.5u -0.4675 752u 0.6 753u 0.6 754.5u -0.403125 758.5u -0.483125 760u 0.6 761u 0.6 762.5u -0.41875 766.5u -0.49875 768u 0.6 769u 0.6 770.5u -0.434375 774.5u -0.514375 776u 0.6 777u 0.6 778.5u -0.45 782.5u -0.53 784u 0.6 785u 0.6 786.5u -0.465625 790.5u -0.545625 792u 0.6 793u 0.6 794.5u -0.48125 798.5u -0.56125 800u 0.6 801u 0.6 802.5u -0.496875 806.5u -0.576875 808u 0.6 809u 0.6 810.5u -0.5125 814.5u -0.5925 816u 0.6 817u 0.6 818.5u -0.528125 822.5u -0.608125 824u 0.6 825u 0.6 826.5u -0.54375 830.5u -0.62375 832u 0.6 833u 0.6 834.5u -0.559375 838.5u -0.639375 840u 0.6 841u 0.6 842.5u -0.575 846.5u -0.655 848u 0.6 849u 0.6 850.5u -0.590625 854.5u -0.670625 856u 0.6 857u 0.6 858.5u -0.60625 862.5u -0.68625 864u 0.6 865u 0.6 866.5u -0.621875 870.5u -0.701875 872u 0.6 873u 0.6 874.5u -0.6375 878.5u -0.7175 880u 0.6 881u 0.6 882.5u -0.653125 886.5u -0.733125 888u 0.6 889u 0.6 890.5u -0.66875 894.5u -0.74875 896u 0.6 897u 0.6 898.5u -0.684375 902.5u -0.764375 904u 0.6 905u 0.6 906.5u -0.7 910.5u -0.78 912u 0.6 913u 0.6 914.5u -0.715625 918.5u -0.795625 920u 0.6 921u 0.6 922.5u -0.73125 926.5u -0.81125 928u 0.6 929u 0.6 930.5u -0.746875 934.5u -0.826875 936u 0.6 937u 0.6 938.5u -0.7625 942.5u -0.8425 944u 0.6 945u 0.6 946.5u -0.778125 950.5u -0.858125 952u 0.6 953u 0.6 954.5u -0.79375 958.5u -0.87375 960u 0.6 961u 0.6 962.5u -0.809375 966.5u -0.889375 968u 0.6 969u 0.6 970.5u -0.825 974.5u -0.905 976u 0.6 977u 0.6 978.5u -0.840625 982.5u -0.920625 984u 0.6 985u 0.6 986.5u -0.85625 990.5u -0.93625 992u 0.6 993u 0.6 994.5u -0.871875 998.5u -0.951875 1000u 0.6 1001u 0.6 1002.5u -0.8875 1006.5u -0.9675 1008u 0.6 1009u 0.6 1010.5u -0.903125 1014.5u -0.983125 1016u 0.6 1017u 0.6 1018.5u -0.91875 1022.5u -0.99875 1024u 0.6 1025u 0.6 1026.5u -0.934375 1030.5u -1.01438 1032u 0.6 1033u 0.6 1034.5u -0.95 1038.5u -1.03 1040u 0.6)
xpd in 0 sig photodiode
vsweep sweep 0 pwl(0 0 524u 0 524.002u 1)

vpd pdd 0 pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
rpd pdd pd 2k
va5 da5 0 pwl(0 {0*dvdd} 264u {0*dvdd} 264.002u {1*dvdd} 520u {1*dvdd} 520.002u {0*dvdd})
ra5 da5 a5 2k
va4 da4 0 pwl(0 {1*dvdd} 8u {1*dvdd} 8.002u {0*dvdd} 136u {0*dvdd} 136.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 392u {0*dvdd} 392.002u {1*dvdd})
ra4 da4 a4 2k
va3 da3 0 pwl(0 {1*dvdd} 8u {1*dvdd} 8.002u {0*dvdd} 72u {0*dvdd} 72.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 200u {0*dvdd} 200.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 328u {0*dvdd} 328.002u {1*dvdd} 392u {1*dvdd} 392.002u {0*dvdd} 456u {0*dvdd} 456.002u {1*dvdd})
ra3 da3 a3 2k
va2 da2 0 pwl(0 {1*dvdd} 8u {1*dvdd} 8.002u {0*dvdd} 40u {0*dvdd} 40.002u {1*dvdd} 72u {1*dvdd} 72.002u {0*dvdd} 104u {0*dvdd} 104.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 168u {0*dvdd} 168.002u {1*dvdd} 200u {1*dvdd} 200.002u {0*dvdd} 232u {0*dvdd} 232.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 296u {0*dvdd} 296.002u {1*dvdd} 328u {1*dvdd} 328.002u {0*dvdd} 360u {0*dvdd} 360.002u {1*dvdd} 392u {1*dvdd} 392.002u {0*dvdd} 424u {0*dvdd} 424.002u {1*dvdd} 456u {1*dvdd} 456.002u {0*dvdd} 488u {0*dvdd} 488.002u {1*dvdd})
ra2 da2 a2 2k
va1 da1 0 pwl(0 {1*dvdd} 8u {1*dvdd} 8.002u {0*dvdd} 24u {0*dvdd} 24.002u {1*dvdd} 40u {1*dvdd} 40.002u {0*dvdd} 56u {0*dvdd} 56.002u {1*dvdd} 72u {1*dvdd} 72.002u {0*dvdd} 88u {0*dvdd} 88.002u {1*dvdd} 104u {1*dvdd} 104.002u {0*dvdd} 120u {0*dvdd} 120.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 152u {0*dvdd} 152.002u {1*dvdd} 168u {1*dvdd} 168.002u {0*dvdd} 184u {0*dvdd} 184.002u {1*dvdd} 200u {1*dvdd} 200.002u {0*dvdd} 216u {0*dvdd} 216.002u {1*dvdd} 232u {1*dvdd} 232.002u {0*dvdd} 248u {0*dvdd} 248.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 280u {0*dvdd} 280.002u {1*dvdd} 296u {1*dvdd} 296.002u {0*dvdd} 312u {0*dvdd} 312.002u {1*dvdd} 328u {1*dvdd} 328.002u {0*dvdd} 344u {0*dvdd} 344.002u {1*dvdd} 360u {1*dvdd} 360.002u {0*dvdd} 376u {0*dvdd} 376.002u {1*dvdd} 392u {1*dvdd} 392.002u {0*dvdd} 408u {0*dvdd} 408.002u {1*dvdd} 424u {1*dvdd} 424.002u {0*dvdd} 440u {0*dvdd} 440.002u {1*dvdd} 456u {1*dvdd} 456.002u {0*dvdd} 472u {0*dvdd} 472.002u {1*dvdd} 488u {1*dvdd} 488.002u {0*dvdd} 504u {0*dvdd} 504.002u {1*dvdd})
ra1 da1 a1 2k
va0 da0 0 pwl(0 {1*dvdd} 8u {1*dvdd} 8.002u {0*dvdd} 16u {0*dvdd} 16.002u {1*dvdd} 24u {1*dvdd} 24.002u {0*dvdd} 32u {0*dvdd} 32.002u {1*dvdd} 40u {1*dvdd} 40.002u {0*dvdd} 48u {0*dvdd} 48.002u {1*dvdd} 56u {1*dvdd} 56.002u {0*dvdd} 64u {0*dvdd} 64.002u {1*dvdd} 72u {1*dvdd} 72.002u {0*dvdd} 80u {0*dvdd} 80.002u {1*dvdd} 88u {1*dvdd} 88.002u {0*dvdd} 96u {0*dvdd} 96.002u {1*dvdd} 104u {1*dvdd} 104.002u {0*dvdd} 112u {0*dvdd} 112.002u {1*dvdd} 120u {1*dvdd} 120.002u {0*dvdd} 128u {0*dvdd} 128.002u {1*dvdd} 136u {1*dvdd} 136.002u {0*dvdd} 144u {0*dvdd} 144.002u {1*dvdd} 152u {1*dvdd} 152.002u {0*dvdd} 160u {0*dvdd} 160.002u {1*dvdd} 168u {1*dvdd} 168.002u {0*dvdd} 176u {0*dvdd} 176.002u {1*dvdd} 184u {1*dvdd} 184.002u {0*dvdd} 192u {0*dvdd} 192.002u {1*dvdd} 200u {1*dvdd} 200.002u {0*dvdd} 208u {0*dvdd} 208.002u {1*dvdd} 216u {1*dvdd} 216.002u {0*dvdd} 224u {0*dvdd} 224.002u {1*dvdd} 232u {1*dvdd} 232.002u {0*dvdd} 240u {0*dvdd} 240.002u {1*dvdd} 248u {1*dvdd} 248.002u {0*dvdd} 256u {0*dvdd} 256.002u {1*dvdd} 264u {1*dvdd} 264.002u {0*dvdd} 272u {0*dvdd} 272.002u {1*dvdd} 280u {1*dvdd} 280.002u {0*dvdd} 288u {0*dvdd} 288.002u {1*dvdd} 296u {1*dvdd} 296.002u {0*dvdd} 304u {0*dvdd} 304.002u {1*dvdd} 312u {1*dvdd} 312.002u {0*dvdd} 320u {0*dvdd} 320.002u {1*dvdd} 328u {1*dvdd} 328.002u {0*dvdd} 336u {0*dvdd} 336.002u {1*dvdd} 344u {1*dvdd} 344.002u {0*dvdd} 352u {0*dvdd} 352.002u {1*dvdd} 360u {1*dvdd} 360.002u {0*dvdd} 368u {0*dvdd} 368.002u {1*dvdd} 376u {1*dvdd} 376.002u {0*dvdd} 384u {0*dvdd} 384.002u {1*dvdd} 392u {1*dvdd} 392.002u {0*dvdd} 400u {0*dvdd} 400.002u {1*dvdd} 408u {1*dvdd} 408.002u {0*dvdd} 416u {0*dvdd} 416.002u {1*dvdd} 424u {1*dvdd} 424.002u {0*dvdd} 432u {0*dvdd} 432.002u {1*dvdd} 440u {1*dvdd} 440.002u {0*dvdd} 448u {0*dvdd} 448.002u {1*dvdd} 456u {1*dvdd} 456.002u {0*dvdd} 464u {0*dvdd} 464.002u {1*dvdd} 472u {1*dvdd} 472.002u {0*dvdd} 480u {0*dvdd} 480.002u {1*dvdd} 488u {1*dvdd} 488.002u {0*dvdd} 496u {0*dvdd} 496.002u {1*dvdd} 504u {1*dvdd} 504.002u {0*dvdd} 512u {0*dvdd} 512.002u {1*dvdd})
ra0 da0 a0 2k
vb5 db5 0 pwl(0 {0*dvdd} 784u {0*dvdd} 784.002u {1*dvdd} 1040u {1*dvdd} 1040u {0*dvdd})
rb5 db5 b5 2k
vb4 db4 0 pwl(0 {1*dvdd} 528u {1*dvdd} 528.002u {0*dvdd} 656u {0*dvdd} 656.002u {1*dvdd} 784u {1*dvdd} 784.002u {0*dvdd} 912u {0*dvdd} 912.002u {1*dvdd})
rb4 db4 b4 2k
vb3 db3 0 pwl(0 {1*dvdd} 528u {1*dvdd} 528.002u {0*dvdd} 592u {0*dvdd} 592.002u {1*dvdd} 656u {1*dvdd} 656.002u {0*dvdd} 720u {0*dvdd} 720.002u {1*dvdd} 784u {1*dvdd} 784.002u {0*dvdd} 848u {0*dvdd} 848.002u {1*dvdd} 912u {1*dvdd} 912.002u {0*dvdd} 976u {0*dvdd} 976.002u {1*dvdd})
rb3 db3 b3 2k
vb2 db2 0 pwl(0 {1*dvdd} 528u {1*dvdd} 528.002u {0*dvdd} 560u {0*dvdd} 560.002u {1*dvdd} 592u {1*dvdd} 592.002u {0*dvdd} 624u {0*dvdd} 624.002u {1*dvdd} 656u {1*dvdd} 656.002u {0*dvdd} 688u {0*dvdd} 688.002u {1*dvdd} 720u {1*dvdd} 720.002u {0*dvdd} 752u {0*dvdd} 752.002u {1*dvdd} 784u {1*dvdd} 784.002u {0*dvdd} 816u {0*dvdd} 816.002u {1*dvdd} 848u {1*dvdd} 848.002u {0*dvdd} 880u {0*dvdd} 880.002u {1*dvdd} 912u {1*dvdd} 912.002u {0*dvdd} 944u {0*dvdd} 944.002u {1*dvdd} 976u {1*dvdd} 976.002u {0*dvdd} 1008u {0*dvdd} 1008u {1*dvdd})
rb2 db2 b2 2k
vb1 db1 0 pwl(0 {1*dvdd} 528u {1*dvdd} 528.002u {0*dvdd} 544u {0*dvdd} 544.002u {1*dvdd} 560u {1*dvdd} 560.002u {0*dvdd} 576u {0*dvdd} 576.002u {1*dvdd} 592u {1*dvdd} 592.002u {0*dvdd} 608u {0*dvdd} 608.002u {1*dvdd} 624u {1*dvdd} 624.002u {0*dvdd} 640u {0*dvdd} 640.002u {1*dvdd} 656u {1*dvdd} 656.002u {0*dvdd} 672u {0*dvdd} 672.002u {1*dvdd} 688u {1*dvdd} 688.002u {0*dvdd} 704u {0*dvdd} 704.002u {1*dvdd} 720u {1*dvdd} 720.002u {0*dvdd} 736u {0*dvdd} 736.002u {1*dvdd} 752u {1*dvdd} 752.002u {0*dvdd} 768u {0*dvdd} 768.002u {1*dvdd} 784u {1*dvdd} 784.002u {0*dvdd} 800u {0*dvdd} 800.002u {1*dvdd} 816u {1*dvdd} 816.002u {0*dvdd} 832u {0*dvdd} 832.002u {1*dvdd} 848u {1*dvdd} 848.002u {0*dvdd} 864u {0*dvdd} 864.002u {1*dvdd} 880u {1*dvdd} 880.002u {0*dvdd} 896u {0*dvdd} 896.002u {1*dvdd} 912u {1*dvdd} 912.002u {0*dvdd} 928u {0*dvdd} 928.002u {1*dvdd} 944u {1*dvdd} 944.002u {0*dvdd} 960u {0*dvdd} 960.002u {1*dvdd} 976u {1*dvdd} 976.002u {0*dvdd} 992u {0*dvdd} 992.002u {1*dvdd} 1008u {1*dvdd} 1008u {0*dvdd} 1024u {0*dvdd} 1024u {1*dvdd})
rb1 db1 b1 2k
vb0 db0 0 pwl(0 {1*dvdd} 528u {1*dvdd} 528.002u {0*dvdd} 536u {0*dvdd} 536.002u {1*dvdd} 544u {1*dvdd} 544.002u {0*dvdd} 552u {0*dvdd} 552.002u {1*dvdd} 560u {1*dvdd} 560.002u {0*dvdd} 568u {0*dvdd} 568.002u {1*dvdd} 576u {1*dvdd} 576.002u {0*dvdd} 584u {0*dvdd} 584.002u {1*dvdd} 592u {1*dvdd} 592.002u {0*dvdd} 600u {0*dvdd} 600.002u {1*dvdd} 608u {1*dvdd} 608.002u {0*dvdd} 616u {0*dvdd} 616.002u {1*dvdd} 624u {1*dvdd} 624.002u {0*dvdd} 632u {0*dvdd} 632.002u {1*dvdd} 640u {1*dvdd} 640.002u {0*dvdd} 648u {0*dvdd} 648.002u {1*dvdd} 656u {1*dvdd} 656.002u {0*dvdd} 664u {0*dvdd} 664.002u {1*dvdd} 672u {1*dvdd} 672.002u {0*dvdd} 680u {0*dvdd} 680.002u {1*dvdd} 688u {1*dvdd} 688.002u {0*dvdd} 696u {0*dvdd} 696.002u {1*dvdd} 704u {1*dvdd} 704.002u {0*dvdd} 712u {0*dvdd} 712.002u {1*dvdd} 720u {1*dvdd} 720.002u {0*dvdd} 728u {0*dvdd} 728.002u {1*dvdd} 736u {1*dvdd} 736.002u {0*dvdd} 744u {0*dvdd} 744.002u {1*dvdd} 752u {1*dvdd} 752.002u {0*dvdd} 760u {0*dvdd} 760.002u {1*dvdd} 768u {1*dvdd} 768.002u {0*dvdd} 776u {0*dvdd} 776.002u {1*dvdd} 784u {1*dvdd} 784.002u {0*dvdd} 792u {0*dvdd} 792.002u {1*dvdd} 800u {1*dvdd} 800.002u {0*dvdd} 808u {0*dvdd} 808.002u {1*dvdd} 816u {1*dvdd} 816.002u {0*dvdd} 824u {0*dvdd} 824.002u {1*dvdd} 832u {1*dvdd} 832.002u {0*dvdd} 840u {0*dvdd} 840.002u {1*dvdd} 848u {1*dvdd} 848.002u {0*dvdd} 856u {0*dvdd} 856.002u {1*dvdd} 864u {1*dvdd} 864.002u {0*dvdd} 872u {0*dvdd} 872.002u {1*dvdd} 880u {1*dvdd} 880.002u {0*dvdd} 888u {0*dvdd} 888.002u {1*dvdd} 896u {1*dvdd} 896.002u {0*dvdd} 904u {0*dvdd} 904.002u {1*dvdd} 912u {1*dvdd} 912.002u {0*dvdd} 920u {0*dvdd} 920.002u {1*dvdd} 928u {1*dvdd} 928.002u {0*dvdd} 936u {0*dvdd} 936.002u {1*dvdd} 944u {1*dvdd} 944.002u {0*dvdd} 952u {0*dvdd} 952.002u {1*dvdd} 960u {1*dvdd} 960.002u {0*dvdd} 968u {0*dvdd} 968.002u {1*dvdd} 976u {1*dvdd} 976.002u {0*dvdd} 984u {0*dvdd} 984.002u {1*dvdd} 992u {1*dvdd} 992.002u {0*dvdd} 1000u {0*dvdd} 1000u {1*dvdd} 1008u {1*dvdd} 1008u {0*dvdd} 1016u {0*dvdd} 1016u {1*dvdd} 1024u {1*dvdd} 1024u {0*dvdd} 1032u {0*dvdd} 1032u {1*dvdd})
rb0 db0 b0 2k

xdut vdd 0 iref in pd a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0 out trip_top
xload dvdd 0 out logic_load

.control
save v(sig) v(out) v(pd) v(vdd) v(dvdd) v(sweep) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 20n 1041u 0 100n
set wr_singlescale
set wr_vecnames
wrdata dnl.dat v(sig) v(out) v(pd) v(vdd) v(dvdd) v(sweep) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
