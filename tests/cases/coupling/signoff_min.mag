magic
tech ihp-sg13g2
timestamp 1626608549
<< checkpaint >>
rect -1170 -2574 1870 1000
<< metal3 >>
rect -90 -497 186 -492
rect -90 -517 -85 -497
rect -65 -517 150 -497
rect 170 -517 186 -497
rect -90 -522 186 -517
rect 275 -577 790 -572
rect 275 -597 285 -577
rect 305 -597 765 -577
rect 785 -597 790 -577
rect 275 -602 790 -597
rect -170 -657 566 -652
rect -170 -677 -165 -657
rect -145 -677 530 -657
rect 550 -677 566 -657
rect -170 -682 566 -677
rect 655 -737 870 -732
rect 655 -757 665 -737
rect 685 -757 845 -737
rect 865 -757 870 -737
rect 655 -762 870 -757
rect -90 -1309 566 -1304
rect -90 -1329 -85 -1309
rect -65 -1329 530 -1309
rect 550 -1329 566 -1309
rect -90 -1334 566 -1329
rect 655 -1389 790 -1384
rect 655 -1409 665 -1389
rect 685 -1409 765 -1389
rect 785 -1409 790 -1389
rect 655 -1414 790 -1409
rect -170 -1469 186 -1464
rect -170 -1489 -165 -1469
rect -145 -1489 150 -1469
rect 170 -1489 186 -1469
rect -170 -1494 186 -1489
rect 275 -1549 870 -1544
rect 275 -1569 285 -1549
rect 305 -1569 845 -1549
rect 865 -1569 870 -1549
rect 275 -1574 870 -1569
<< via3 >>
rect -85 -517 -65 -497
rect 150 -517 170 -497
rect 285 -597 305 -577
rect 765 -597 785 -577
rect -165 -677 -145 -657
rect 530 -677 550 -657
rect 665 -757 685 -737
rect 845 -757 865 -737
rect -85 -1329 -65 -1309
rect 530 -1329 550 -1309
rect 665 -1409 685 -1389
rect 765 -1409 785 -1389
rect -165 -1489 -145 -1469
rect 150 -1489 170 -1469
rect 285 -1569 305 -1549
rect 845 -1569 865 -1549
<< metal4 >>
rect 129 -401 191 -380
rect 129 -421 150 -401
rect 170 -421 191 -401
rect -90 -497 -60 -492
rect -90 -517 -85 -497
rect -65 -517 -60 -497
rect -170 -657 -140 -652
rect -170 -677 -165 -657
rect -145 -677 -140 -657
rect -170 -1469 -140 -677
rect -90 -1309 -60 -517
rect 129 -497 191 -421
rect 129 -517 150 -497
rect 170 -517 191 -497
rect 129 -522 191 -517
rect 270 -401 320 -380
rect 270 -421 285 -401
rect 305 -421 320 -401
rect 270 -577 320 -421
rect 270 -597 285 -577
rect 305 -597 320 -577
rect 270 -602 320 -597
rect 509 -401 571 -380
rect 509 -421 530 -401
rect 550 -421 571 -401
rect 509 -657 571 -421
rect 509 -677 530 -657
rect 550 -677 571 -657
rect 509 -682 571 -677
rect 650 -401 700 -380
rect 650 -421 665 -401
rect 685 -421 700 -401
rect 650 -737 700 -421
rect 650 -757 665 -737
rect 685 -757 700 -737
rect 650 -762 700 -757
rect 760 -577 790 -572
rect 760 -597 765 -577
rect 785 -597 790 -577
rect -90 -1329 -85 -1309
rect -65 -1329 -60 -1309
rect -90 -1334 -60 -1329
rect 129 -1213 191 -1192
rect 129 -1233 150 -1213
rect 170 -1233 191 -1213
rect -170 -1489 -165 -1469
rect -145 -1489 -140 -1469
rect -170 -1494 -140 -1489
rect 129 -1469 191 -1233
rect 129 -1489 150 -1469
rect 170 -1489 191 -1469
rect 129 -1494 191 -1489
rect 270 -1213 320 -1192
rect 270 -1233 285 -1213
rect 305 -1233 320 -1213
rect 270 -1549 320 -1233
rect 509 -1213 571 -1192
rect 509 -1233 530 -1213
rect 550 -1233 571 -1213
rect 509 -1309 571 -1233
rect 509 -1329 530 -1309
rect 550 -1329 571 -1309
rect 509 -1334 571 -1329
rect 650 -1213 700 -1192
rect 650 -1233 665 -1213
rect 685 -1233 700 -1213
rect 650 -1389 700 -1233
rect 650 -1409 665 -1389
rect 685 -1409 700 -1389
rect 650 -1414 700 -1409
rect 760 -1389 790 -597
rect 760 -1409 765 -1389
rect 785 -1409 790 -1389
rect 760 -1414 790 -1409
rect 840 -737 870 -732
rect 840 -757 845 -737
rect 865 -757 870 -737
rect 270 -1569 285 -1549
rect 305 -1569 320 -1549
rect 270 -1574 320 -1569
rect 840 -1549 870 -757
rect 840 -1569 845 -1549
rect 865 -1569 870 -1549
rect 840 -1574 870 -1569
<< via4 >>
rect 150 -421 170 -401
rect 285 -421 305 -401
rect 530 -421 550 -401
rect 665 -421 685 -401
rect 150 -1233 170 -1213
rect 285 -1233 305 -1213
rect 530 -1233 550 -1213
rect 665 -1233 685 -1213
<< metal5 >>
rect 0 -320 320 0
rect 380 -320 700 0
rect 270 -401 320 -320
rect 270 -421 285 -401
rect 305 -421 320 -401
rect 270 -442 320 -421
rect 650 -401 700 -320
rect 650 -421 665 -401
rect 685 -421 700 -401
rect 650 -442 700 -421
rect 0 -1132 320 -812
rect 380 -1132 700 -812
rect 270 -1213 320 -1132
rect 270 -1233 285 -1213
rect 305 -1233 320 -1213
rect 270 -1254 320 -1233
rect 650 -1213 700 -1132
rect 650 -1233 665 -1213
rect 685 -1233 700 -1213
rect 650 -1254 700 -1233
<< via5 >>
rect 129 -401 191 -380
rect 129 -421 150 -401
rect 150 -421 170 -401
rect 170 -421 191 -401
rect 129 -442 191 -421
rect 509 -401 571 -380
rect 509 -421 530 -401
rect 530 -421 550 -401
rect 550 -421 571 -401
rect 509 -442 571 -421
rect 129 -1213 191 -1192
rect 129 -1233 150 -1213
rect 150 -1233 170 -1213
rect 170 -1233 191 -1213
rect 129 -1254 191 -1233
rect 509 -1213 571 -1192
rect 509 -1233 530 -1213
rect 530 -1233 550 -1213
rect 550 -1233 571 -1213
rect 509 -1254 571 -1233
<< mimcap >>
rect 60 -103 260 -60
rect 60 -217 103 -103
rect 217 -217 260 -103
rect 60 -260 260 -217
rect 440 -103 640 -60
rect 440 -217 483 -103
rect 597 -217 640 -103
rect 440 -260 640 -217
rect 60 -915 260 -872
rect 60 -1029 103 -915
rect 217 -1029 260 -915
rect 60 -1072 260 -1029
rect 440 -915 640 -872
rect 440 -1029 483 -915
rect 597 -1029 640 -915
rect 440 -1072 640 -1029
<< mimcapcontact >>
rect 103 -217 217 -103
rect 483 -217 597 -103
rect 103 -1029 217 -915
rect 483 -1029 597 -915
<< metal6 >>
rect 78 -103 242 -78
rect 78 -217 103 -103
rect 217 -217 242 -103
rect 78 -380 242 -217
rect 78 -442 129 -380
rect 191 -442 242 -380
rect 78 -474 242 -442
rect 458 -103 622 -78
rect 458 -217 483 -103
rect 597 -217 622 -103
rect 458 -380 622 -217
rect 458 -442 509 -380
rect 571 -442 622 -380
rect 458 -474 622 -442
rect 78 -915 242 -890
rect 78 -1029 103 -915
rect 217 -1029 242 -915
rect 78 -1192 242 -1029
rect 78 -1254 129 -1192
rect 191 -1254 242 -1192
rect 78 -1286 242 -1254
rect 458 -915 622 -890
rect 458 -1029 483 -915
rect 597 -1029 622 -915
rect 458 -1192 622 -1029
rect 458 -1254 509 -1192
rect 571 -1254 622 -1192
rect 458 -1286 622 -1254
<< labels >>
rlabel metal4 s -75 -913 -75 -913 4 label0x
rlabel metal4 s 775 -993 775 -993 4 label1x
rlabel metal4 s -155 -1073 -155 -1073 4 label2x
rlabel metal4 s 855 -1153 855 -1153 4 label3x
<< end >>
