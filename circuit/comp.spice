.subckt comp VDD VSS IB V2P V2N HP HN RSEL RSELB CK RST Q QB

* hysteresis strings, V2 to H; a tap k units from V2 gives a = k/100, h = k/(100-k)
* moving a tap one unit moves h by 0.016 (h8) or 0.017 (h16)
xrp1 V2P sp1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2  $ 2.03k unit at tt, 100 units = 203k; w 0.69 for matching
xrp2 sp1 sp2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp3 sp2 sp3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp4 sp3 sp4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp5 sp4 sp5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp6 sp5 sp6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp7 sp6 sp7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp8 sp7 sp8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp9 sp8 sp9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp10 sp9 sp10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp11 sp10 sp11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp12 sp11 sp12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp13 sp12 sp13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp14 sp13 sp14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp15 sp14 sp15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp16 sp15 sp16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp17 sp16 sp17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2  $ tap after 17 units: a 0.17, h8 0.205 (tap sweep)
xrp18 sp17 sp18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp19 sp18 sp19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp20 sp19 sp20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp21a sp20 sp20h VSS sky130_fd_pr__res_high_po w=0.69 l=1.03  $ tap after 20.5 units: a 0.205, h16 0.258 (tap sweep)
xrp21b sp20h sp21 VSS sky130_fd_pr__res_high_po w=0.69 l=1.03  $ half a unit: one head and 1.03 um of body against a 3.2 um unit's one head, by the kit's sheet and head values
xrp22 sp21 sp22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp23 sp22 sp23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp24 sp23 sp24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp25 sp24 sp25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp26 sp25 sp26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp27 sp26 sp27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp28 sp27 sp28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp29 sp28 sp29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp30 sp29 sp30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp31 sp30 sp31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp32 sp31 sp32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp33 sp32 sp33 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp34 sp33 sp34 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp35 sp34 sp35 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp36 sp35 sp36 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp37 sp36 sp37 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp38 sp37 sp38 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp39 sp38 sp39 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp40 sp39 sp40 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp41 sp40 sp41 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp42 sp41 sp42 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp43 sp42 sp43 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp44 sp43 sp44 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp45 sp44 sp45 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp46 sp45 sp46 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp47 sp46 sp47 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp48 sp47 sp48 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp49 sp48 sp49 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp50 sp49 sp50 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp51 sp50 sp51 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp52 sp51 sp52 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp53 sp52 sp53 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp54 sp53 sp54 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp55 sp54 sp55 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp56 sp55 sp56 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp57 sp56 sp57 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp58 sp57 sp58 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp59 sp58 sp59 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp60 sp59 sp60 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp61 sp60 sp61 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp62 sp61 sp62 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp63 sp62 sp63 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp64 sp63 sp64 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp65 sp64 sp65 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp66 sp65 sp66 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp67 sp66 sp67 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp68 sp67 sp68 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp69 sp68 sp69 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp70 sp69 sp70 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp71 sp70 sp71 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp72 sp71 sp72 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp73 sp72 sp73 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp74 sp73 sp74 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp75 sp74 sp75 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp76 sp75 sp76 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp77 sp76 sp77 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp78 sp77 sp78 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp79 sp78 sp79 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp80 sp79 sp80 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp81 sp80 sp81 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp82 sp81 sp82 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp83 sp82 sp83 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp84 sp83 sp84 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp85 sp84 sp85 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp86 sp85 sp86 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp87 sp86 sp87 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp88 sp87 sp88 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp89 sp88 sp89 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp90 sp89 sp90 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp91 sp90 sp91 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp92 sp91 sp92 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp93 sp92 sp93 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp94 sp93 sp94 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp95 sp94 sp95 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp96 sp95 sp96 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp97 sp96 sp97 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp98 sp97 sp98 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp99 sp98 sp99 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrp100 sp99 HP VSS sky130_fd_pr__res_high_po w=0.69 l=3.2

xrn1 V2N sn1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2  $ 2.03k unit at tt, 100 units = 203k; w 0.69 for matching
xrn2 sn1 sn2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn3 sn2 sn3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn4 sn3 sn4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn5 sn4 sn5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn6 sn5 sn6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn7 sn6 sn7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn8 sn7 sn8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn9 sn8 sn9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn10 sn9 sn10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn11 sn10 sn11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn12 sn11 sn12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn13 sn12 sn13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn14 sn13 sn14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn15 sn14 sn15 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn16 sn15 sn16 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn17 sn16 sn17 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2  $ tap after 17 units: a 0.17, h8 0.205 (tap sweep)
xrn18 sn17 sn18 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn19 sn18 sn19 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn20 sn19 sn20 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn21a sn20 sn20h VSS sky130_fd_pr__res_high_po w=0.69 l=1.03  $ tap after 20.5 units: a 0.205, h16 0.258 (tap sweep)
xrn21b sn20h sn21 VSS sky130_fd_pr__res_high_po w=0.69 l=1.03  $ half a unit: one head and 1.03 um of body against a 3.2 um unit's one head, by the kit's sheet and head values
xrn22 sn21 sn22 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn23 sn22 sn23 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn24 sn23 sn24 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn25 sn24 sn25 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn26 sn25 sn26 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn27 sn26 sn27 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn28 sn27 sn28 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn29 sn28 sn29 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn30 sn29 sn30 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn31 sn30 sn31 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn32 sn31 sn32 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn33 sn32 sn33 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn34 sn33 sn34 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn35 sn34 sn35 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn36 sn35 sn36 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn37 sn36 sn37 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn38 sn37 sn38 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn39 sn38 sn39 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn40 sn39 sn40 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn41 sn40 sn41 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn42 sn41 sn42 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn43 sn42 sn43 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn44 sn43 sn44 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn45 sn44 sn45 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn46 sn45 sn46 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn47 sn46 sn47 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn48 sn47 sn48 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn49 sn48 sn49 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn50 sn49 sn50 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn51 sn50 sn51 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn52 sn51 sn52 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn53 sn52 sn53 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn54 sn53 sn54 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn55 sn54 sn55 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn56 sn55 sn56 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn57 sn56 sn57 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn58 sn57 sn58 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn59 sn58 sn59 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn60 sn59 sn60 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn61 sn60 sn61 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn62 sn61 sn62 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn63 sn62 sn63 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn64 sn63 sn64 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn65 sn64 sn65 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn66 sn65 sn66 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn67 sn66 sn67 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn68 sn67 sn68 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn69 sn68 sn69 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn70 sn69 sn70 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn71 sn70 sn71 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn72 sn71 sn72 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn73 sn72 sn73 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn74 sn73 sn74 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn75 sn74 sn75 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn76 sn75 sn76 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn77 sn76 sn77 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn78 sn77 sn78 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn79 sn78 sn79 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn80 sn79 sn80 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn81 sn80 sn81 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn82 sn81 sn82 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn83 sn82 sn83 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn84 sn83 sn84 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn85 sn84 sn85 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn86 sn85 sn86 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn87 sn86 sn87 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn88 sn87 sn88 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn89 sn88 sn89 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn90 sn89 sn90 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn91 sn90 sn91 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn92 sn91 sn92 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn93 sn92 sn93 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn94 sn93 sn94 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn95 sn94 sn95 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn96 sn95 sn96 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn97 sn96 sn97 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn98 sn97 sn98 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn99 sn98 sn99 VSS sky130_fd_pr__res_high_po w=0.69 l=3.2
xrn100 sn99 HN VSS sky130_fd_pr__res_high_po w=0.69 l=3.2

* tap select, RSEL = 1 picks h16; gates only, no dc current
xtp16n sp20h RSEL vcp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt: on at mid rail at ss_cold
xtp16p sp20h RSELB vcp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, l 0.35 is its minimum
xtp8n sp17 RSELB vcp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as above
xtp8p sp17 RSEL vcp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as above
xtn16n sn20h RSEL vcn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of p side
xtn16p sn20h RSELB vcn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of p side
xtn8n sn17 RSELB vcn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of p side
xtn8p sn17 RSEL vcn VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of p side

* bias, 10u in, tail 4 x 10u
xmb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, vov about 0.15 at 10u
xmt1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail finger, 10u each
xmt2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail finger, 10u each
xmt3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail finger, 10u each
xmt4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail finger, 10u each

* preamp, vcp up pulls pan down
xm1 pan vcp tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt for cm 0.7 at 1.62; wl 4 for offset
xm2 pap vcn tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xm1
xrl1 VDD pan VSS sky130_fd_pr__res_high_po w=0.69 l=36  $ 17.5k, 0.35 v drop, gain about 5
xrl2 VDD pap VSS sky130_fd_pr__res_high_po w=0.69 l=36  $ as xrl1

* strongarm latch, evaluates while CK high, ln falls when vcp > vcn
xmck tl CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch
xmi1 di1 pap tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair
xmi2 di2 pan tl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair
xmn1 ln lp di1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
xmn2 lp ln di2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
xmp1 ln lp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
xmp2 lp ln VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
xmr1 ln CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset
xmr2 lp CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset
xmr3 di1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset, no memory
xmr4 di2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset, no memory

* buffers, equal loads on ln and lp whatever Q holds
xmip1 sn ln VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ both low in reset
xmin1 sn ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ both low in reset
xmip2 rn lp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmip1
xmin2 rn lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xmin1

* nor sr latch, sn sets Q, rn or RST resets it, holds while all are low
* RST holds Q low from power-up to the first decision, so the dac leaves reset at -vs
xmqp0 xq0 RST VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series triple, w 3 for the pair's rise time
xmqp1 xq rn xq0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series triple
xmqp2 Q QB xq VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series triple, drives 7f
xmqn0 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset
xmqn1 Q rn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 7f
xmqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 7f
xmbp0 xqb0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ always on, mirrors xmqp0
xmbp1 xqb sn xqb0 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as Q side
xmbp2 QB Q xqb VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as Q side
xmbn0 QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always off, mirrors xmqn0
xmbn1 QB sn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Q side
xmbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Q side
.ends comp
