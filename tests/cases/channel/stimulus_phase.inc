* multiplexed input: antennas [0, 1, 2, 3] carry the tone; 240 slots of 1 us
Vmux_p mux_p 0 PWL(
+ 0.0000u 1.6500295 0.0050u 1.6500295 0.2500u 1.6514725 0.5000u 1.6529445 0.7500u 1.6544153 0.9950u 1.6558551 1.0050u 1.6925047 1.2500u 1.6936858
+ 1.5000u 1.6948743 1.7500u 1.6960456 1.9950u 1.6971761 2.0050u 1.7200291 2.2500u 1.7205327 2.5000u 1.7210198 2.7500u 1.7214794 2.9950u 1.7219031
+ 3.0050u 1.7229209 3.2500u 1.7225699 3.5000u 1.7221841 3.7500u 1.7217705 3.9950u 1.7213383 4.0050u 1.6732043 4.2500u 1.6745723 4.5000u 1.6759588
+ 4.7500u 1.6773353 4.9950u 1.6786740 5.0050u 1.7095194 5.2500u 1.7103864 5.5000u 1.7112481 5.7500u 1.7120862 5.9950u 1.7128842 6.0050u 1.7248988
+ 6.2500u 1.7249598 6.5000u 1.7249936 6.7500u 1.7249984 6.9950u 1.7249751 7.0050u 1.7139326 7.2500u 1.7131663 7.5000u 1.7123602 7.7500u 1.7115301
+ 7.9950u 1.7106936 8.0050u 1.6941077 8.2500u 1.6952667 8.5000u 1.6964320 8.7500u 1.6975795 8.9950u 1.6986862 9.0050u 1.7207079 9.2500u 1.7211760
+ 9.5000u 1.7216265 9.7500u 1.7220494 9.9950u 1.7224368 10.0050u 1.7224368 10.2500u 1.7220494 10.5000u 1.7216265 10.7500u 1.7211760 10.9950u 1.7207079
+ 11.0050u 1.6986862 11.2500u 1.6975795 11.5000u 1.6964320 11.7500u 1.6952667 11.9950u 1.6941077 12.0050u 1.7106936 12.2500u 1.7115301 12.5000u 1.7123602
+ 12.7500u 1.7131663 12.9950u 1.7139326 13.0050u 1.7249751 13.2500u 1.7249984 13.5000u 1.7249936 13.7500u 1.7249598 13.9950u 1.7248988 14.0050u 1.7128842
+ 14.2500u 1.7120862 14.5000u 1.7112481 14.7500u 1.7103864 14.9950u 1.7095194 15.0050u 1.6786740 15.2500u 1.6773353 15.5000u 1.6759588 15.7500u 1.6745723
+ 15.9950u 1.6732043 16.0050u 1.7213383 16.2500u 1.7217705 16.5000u 1.7221841 16.7500u 1.7225699 16.9950u 1.7229209 17.0050u 1.7219031 17.2500u 1.7214794
+ 17.5000u 1.7210198 17.7500u 1.7205327 17.9950u 1.7200291 18.0050u 1.6971761 18.2500u 1.6960456 18.5000u 1.6948743 18.7500u 1.6936858 18.9950u 1.6925047
+ 19.0050u 1.6558551 19.2500u 1.6544153 19.5000u 1.6529445 19.7500u 1.6514725 19.9950u 1.6500295 20.0050u 1.7250000 20.2500u 1.7249855 20.5000u 1.7249422
+ 20.7500u 1.7248699 20.9950u 1.7247711 21.0050u 1.7117928 21.2500u 1.7109635 21.5000u 1.7100940 21.7500u 1.7092014 21.9950u 1.7083045 22.0050u 1.6768501
+ 22.2500u 1.6754977 22.5000u 1.6741080 22.7500u 1.6727089 22.9950u 1.6713294 23.0050u 1.6324630 23.2500u 1.6310631 23.5000u 1.6296420 23.7500u 1.6282286
+ 23.9950u 1.6268517 24.0050u 1.7213201 24.2500u 1.7208605 24.5000u 1.7203644 24.7500u 1.7198411 24.9950u 1.7193022 25.0050u 1.6956337 25.2500u 1.6944801
+ 25.5000u 1.6932859 25.7500u 1.6920750 25.9950u 1.6908726 26.0050u 1.6538958 26.2500u 1.6524539 26.5000u 1.6509817 26.7500u 1.6495091 26.9950u 1.6480662
+ 27.0050u 1.6107875 27.2500u 1.6095646 27.5000u 1.6083322 27.7500u 1.6071159 27.9950u 1.6059399 28.0050u 1.7106590 28.2500u 1.7097990 28.5000u 1.7088988
+ 28.7500u 1.7079758 28.9950u 1.7070496 29.0050u 1.6750077 29.2500u 1.6736426 29.5000u 1.6722406 29.7500u 1.6708300 29.9950u 1.6694399 30.0050u 1.6305601
+ 30.2500u 1.6291700 30.5000u 1.6277594 30.7500u 1.6263574 30.9950u 1.6249923 31.0050u 1.5929504 31.2500u 1.5920242 31.5000u 1.5911012 31.7500u 1.5902010
+ 31.9950u 1.5893410 32.0050u 1.6940601 32.2500u 1.6928841 32.5000u 1.6916678 32.7500u 1.6904354 32.9950u 1.6892125 33.0050u 1.6519338 33.2500u 1.6504909
+ 33.5000u 1.6490183 33.7500u 1.6475461 33.9950u 1.6461042 34.0050u 1.6091274 34.2500u 1.6079250 34.5000u 1.6067141 34.7500u 1.6055199 34.9950u 1.6043663
+ 35.0050u 1.5806978 35.2500u 1.5801589 35.5000u 1.5796356 35.7500u 1.5791395 35.9950u 1.5786799 36.0050u 1.6731483 36.2500u 1.6717714 36.5000u 1.6703580
+ 36.7500u 1.6689369 36.9950u 1.6675370 37.0050u 1.6286706 37.2500u 1.6272911 37.5000u 1.6258920 37.7500u 1.6245023 37.9950u 1.6231499 38.0050u 1.5916955
+ 38.2500u 1.5907986 38.5000u 1.5899060 38.7500u 1.5890365 38.9950u 1.5882072 39.0050u 1.5752289 39.2500u 1.5751301 39.5000u 1.5750578 39.7500u 1.5750145
+ 39.9950u 1.5750000 40.0050u 1.6499705 40.2500u 1.6485275 40.5000u 1.6470555 40.7500u 1.6455847 40.9950u 1.6441449 41.0050u 1.6074953 41.2500u 1.6063142
+ 41.5000u 1.6051257 41.7500u 1.6039544 41.9950u 1.6028239 42.0050u 1.5799709 42.2500u 1.5794673 42.5000u 1.5789802 42.7500u 1.5785206 42.9950u 1.5780969
+ 43.0050u 1.5770791 43.2500u 1.5774301 43.5000u 1.5778159 43.7500u 1.5782295 43.9950u 1.5786617 44.0050u 1.6267957 44.2500u 1.6254277 44.5000u 1.6240412
+ 44.7500u 1.6226647 44.9950u 1.6213260 45.0050u 1.5904806 45.2500u 1.5896136 45.5000u 1.5887519 45.7500u 1.5879138 45.9950u 1.5871158 46.0050u 1.5751012
+ 46.2500u 1.5750402 46.5000u 1.5750064 46.7500u 1.5750016 46.9950u 1.5750249 47.0050u 1.5860674 47.2500u 1.5868337 47.5000u 1.5876398 47.7500u 1.5884699
+ 47.9950u 1.5893064 48.0050u 1.6058923 48.2500u 1.6047333 48.5000u 1.6035680 48.7500u 1.6024205 48.9950u 1.6013138 49.0050u 1.5792921 49.2500u 1.5788240
+ 49.5000u 1.5783735 49.7500u 1.5779506 49.9950u 1.5775632 50.0050u 1.5775632 50.2500u 1.5779506 50.5000u 1.5783735 50.7500u 1.5788240 50.9950u 1.5792921
+ 51.0050u 1.6013138 51.2500u 1.6024205 51.5000u 1.6035680 51.7500u 1.6047333 51.9950u 1.6058923 52.0050u 1.5893064 52.2500u 1.5884699 52.5000u 1.5876398
+ 52.7500u 1.5868337 52.9950u 1.5860674 53.0050u 1.5750249 53.2500u 1.5750016 53.5000u 1.5750064 53.7500u 1.5750402 53.9950u 1.5751012 54.0050u 1.5871158
+ 54.2500u 1.5879138 54.5000u 1.5887519 54.7500u 1.5896136 54.9950u 1.5904806 55.0050u 1.6213260 55.2500u 1.6226647 55.5000u 1.6240412 55.7500u 1.6254277
+ 55.9950u 1.6267957 56.0050u 1.5786617 56.2500u 1.5782295 56.5000u 1.5778159 56.7500u 1.5774301 56.9950u 1.5770791 57.0050u 1.5780969 57.2500u 1.5785206
+ 57.5000u 1.5789802 57.7500u 1.5794673 57.9950u 1.5799709 58.0050u 1.6028239 58.2500u 1.6039544 58.5000u 1.6051257 58.7500u 1.6063142 58.9950u 1.6074953
+ 59.0050u 1.6441449 59.2500u 1.6455847 59.5000u 1.6470555 59.7500u 1.6485275 59.9950u 1.6499705 60.0050u 1.5750000 60.2500u 1.5750145 60.5000u 1.5750578
+ 60.7500u 1.5751301 60.9950u 1.5752289 61.0050u 1.5882072 61.2500u 1.5890365 61.5000u 1.5899060 61.7500u 1.5907986 61.9950u 1.5916955 62.0050u 1.6231499
+ 62.2500u 1.6245023 62.5000u 1.6258920 62.7500u 1.6272911 62.9950u 1.6286706 63.0050u 1.6675370 63.2500u 1.6689369 63.5000u 1.6703580 63.7500u 1.6717714
+ 63.9950u 1.6731483 64.0050u 1.5786799 64.2500u 1.5791395 64.5000u 1.5796356 64.7500u 1.5801589 64.9950u 1.5806978 65.0050u 1.6043663 65.2500u 1.6055199
+ 65.5000u 1.6067141 65.7500u 1.6079250 65.9950u 1.6091274 66.0050u 1.6461042 66.2500u 1.6475461 66.5000u 1.6490183 66.7500u 1.6504909 66.9950u 1.6519338
+ 67.0050u 1.6892125 67.2500u 1.6904354 67.5000u 1.6916678 67.7500u 1.6928841 67.9950u 1.6940601 68.0050u 1.5893410 68.2500u 1.5902010 68.5000u 1.5911012
+ 68.7500u 1.5920242 68.9950u 1.5929504 69.0050u 1.6249923 69.2500u 1.6263574 69.5000u 1.6277594 69.7500u 1.6291700 69.9950u 1.6305601 70.0050u 1.6694399
+ 70.2500u 1.6708300 70.5000u 1.6722406 70.7500u 1.6736426 70.9950u 1.6750077 71.0050u 1.7070496 71.2500u 1.7079758 71.5000u 1.7088988 71.7500u 1.7097990
+ 71.9950u 1.7106590 72.0050u 1.6059399 72.2500u 1.6071159 72.5000u 1.6083322 72.7500u 1.6095646 72.9950u 1.6107875 73.0050u 1.6480662 73.2500u 1.6495091
+ 73.5000u 1.6509817 73.7500u 1.6524539 73.9950u 1.6538958 74.0050u 1.6908726 74.2500u 1.6920750 74.5000u 1.6932859 74.7500u 1.6944801 74.9950u 1.6956337
+ 75.0050u 1.7193022 75.2500u 1.7198411 75.5000u 1.7203644 75.7500u 1.7208605 75.9950u 1.7213201 76.0050u 1.6268517 76.2500u 1.6282286 76.5000u 1.6296420
+ 76.7500u 1.6310631 76.9950u 1.6324630 77.0050u 1.6713294 77.2500u 1.6727089 77.5000u 1.6741080 77.7500u 1.6754977 77.9950u 1.6768501 78.0050u 1.7083045
+ 78.2500u 1.7092014 78.5000u 1.7100940 78.7500u 1.7109635 78.9950u 1.7117928 79.0050u 1.7247711 79.2500u 1.7248699 79.5000u 1.7249422 79.7500u 1.7249855
+ 79.9950u 1.7250000 80.0050u 1.6500295 80.2500u 1.6514725 80.5000u 1.6529445 80.7500u 1.6544153 80.9950u 1.6558551 81.0050u 1.6925047 81.2500u 1.6936858
+ 81.5000u 1.6948743 81.7500u 1.6960456 81.9950u 1.6971761 82.0050u 1.7200291 82.2500u 1.7205327 82.5000u 1.7210198 82.7500u 1.7214794 82.9950u 1.7219031
+ 83.0050u 1.7229209 83.2500u 1.7225699 83.5000u 1.7221841 83.7500u 1.7217705 83.9950u 1.7213383 84.0050u 1.6732043 84.2500u 1.6745723 84.5000u 1.6759588
+ 84.7500u 1.6773353 84.9950u 1.6786740 85.0050u 1.7095194 85.2500u 1.7103864 85.5000u 1.7112481 85.7500u 1.7120862 85.9950u 1.7128842 86.0050u 1.7248988
+ 86.2500u 1.7249598 86.5000u 1.7249936 86.7500u 1.7249984 86.9950u 1.7249751 87.0050u 1.7139326 87.2500u 1.7131663 87.5000u 1.7123602 87.7500u 1.7115301
+ 87.9950u 1.7106936 88.0050u 1.6941077 88.2500u 1.6952667 88.5000u 1.6964320 88.7500u 1.6975795 88.9950u 1.6986862 89.0050u 1.7207079 89.2500u 1.7211760
+ 89.5000u 1.7216265 89.7500u 1.7220494 89.9950u 1.7224368 90.0050u 1.7224368 90.2500u 1.7220494 90.5000u 1.7216265 90.7500u 1.7211760 90.9950u 1.7207079
+ 91.0050u 1.6986862 91.2500u 1.6975795 91.5000u 1.6964320 91.7500u 1.6952667 91.9950u 1.6941077 92.0050u 1.7106936 92.2500u 1.7115301 92.5000u 1.7123602
+ 92.7500u 1.7131663 92.9950u 1.7139326 93.0050u 1.7249751 93.2500u 1.7249984 93.5000u 1.7249936 93.7500u 1.7249598 93.9950u 1.7248988 94.0050u 1.7128842
+ 94.2500u 1.7120862 94.5000u 1.7112481 94.7500u 1.7103864 94.9950u 1.7095194 95.0050u 1.6786740 95.2500u 1.6773353 95.5000u 1.6759588 95.7500u 1.6745723
+ 95.9950u 1.6732043 96.0050u 1.7213383 96.2500u 1.7217705 96.5000u 1.7221841 96.7500u 1.7225699 96.9950u 1.7229209 97.0050u 1.7219031 97.2500u 1.7214794
+ 97.5000u 1.7210198 97.7500u 1.7205327 97.9950u 1.7200291 98.0050u 1.6971761 98.2500u 1.6960456 98.5000u 1.6948743 98.7500u 1.6936858 98.9950u 1.6925047
+ 99.0050u 1.6558551 99.2500u 1.6544153 99.5000u 1.6529445 99.7500u 1.6514725 99.9950u 1.6500295 100.0050u 1.7250000 100.2500u 1.7249855 100.5000u 1.7249422
+ 100.7500u 1.7248699 100.9950u 1.7247711 101.0050u 1.7117928 101.2500u 1.7109635 101.5000u 1.7100940 101.7500u 1.7092014 101.9950u 1.7083045 102.0050u 1.6768501
+ 102.2500u 1.6754977 102.5000u 1.6741080 102.7500u 1.6727089 102.9950u 1.6713294 103.0050u 1.6324630 103.2500u 1.6310631 103.5000u 1.6296420 103.7500u 1.6282286
+ 103.9950u 1.6268517 104.0050u 1.7213201 104.2500u 1.7208605 104.5000u 1.7203644 104.7500u 1.7198411 104.9950u 1.7193022 105.0050u 1.6956337 105.2500u 1.6944801
+ 105.5000u 1.6932859 105.7500u 1.6920750 105.9950u 1.6908726 106.0050u 1.6538958 106.2500u 1.6524539 106.5000u 1.6509817 106.7500u 1.6495091 106.9950u 1.6480662
+ 107.0050u 1.6107875 107.2500u 1.6095646 107.5000u 1.6083322 107.7500u 1.6071159 107.9950u 1.6059399 108.0050u 1.7106590 108.2500u 1.7097990 108.5000u 1.7088988
+ 108.7500u 1.7079758 108.9950u 1.7070496 109.0050u 1.6750077 109.2500u 1.6736426 109.5000u 1.6722406 109.7500u 1.6708300 109.9950u 1.6694399 110.0050u 1.6305601
+ 110.2500u 1.6291700 110.5000u 1.6277594 110.7500u 1.6263574 110.9950u 1.6249923 111.0050u 1.5929504 111.2500u 1.5920242 111.5000u 1.5911012 111.7500u 1.5902010
+ 111.9950u 1.5893410 112.0050u 1.6940601 112.2500u 1.6928841 112.5000u 1.6916678 112.7500u 1.6904354 112.9950u 1.6892125 113.0050u 1.6519338 113.2500u 1.6504909
+ 113.5000u 1.6490183 113.7500u 1.6475461 113.9950u 1.6461042 114.0050u 1.6091274 114.2500u 1.6079250 114.5000u 1.6067141 114.7500u 1.6055199 114.9950u 1.6043663
+ 115.0050u 1.5806978 115.2500u 1.5801589 115.5000u 1.5796356 115.7500u 1.5791395 115.9950u 1.5786799 116.0050u 1.6731483 116.2500u 1.6717714 116.5000u 1.6703580
+ 116.7500u 1.6689369 116.9950u 1.6675370 117.0050u 1.6286706 117.2500u 1.6272911 117.5000u 1.6258920 117.7500u 1.6245023 117.9950u 1.6231499 118.0050u 1.5916955
+ 118.2500u 1.5907986 118.5000u 1.5899060 118.7500u 1.5890365 118.9950u 1.5882072 119.0050u 1.5752289 119.2500u 1.5751301 119.5000u 1.5750578 119.7500u 1.5750145
+ 119.9950u 1.5750000 120.0050u 1.6499705 120.2500u 1.6485275 120.5000u 1.6470555 120.7500u 1.6455847 120.9950u 1.6441449 121.0050u 1.6074953 121.2500u 1.6063142
+ 121.5000u 1.6051257 121.7500u 1.6039544 121.9950u 1.6028239 122.0050u 1.5799709 122.2500u 1.5794673 122.5000u 1.5789802 122.7500u 1.5785206 122.9950u 1.5780969
+ 123.0050u 1.5770791 123.2500u 1.5774301 123.5000u 1.5778159 123.7500u 1.5782295 123.9950u 1.5786617 124.0050u 1.6267957 124.2500u 1.6254277 124.5000u 1.6240412
+ 124.7500u 1.6226647 124.9950u 1.6213260 125.0050u 1.5904806 125.2500u 1.5896136 125.5000u 1.5887519 125.7500u 1.5879138 125.9950u 1.5871158 126.0050u 1.5751012
+ 126.2500u 1.5750402 126.5000u 1.5750064 126.7500u 1.5750016 126.9950u 1.5750249 127.0050u 1.5860674 127.2500u 1.5868337 127.5000u 1.5876398 127.7500u 1.5884699
+ 127.9950u 1.5893064 128.0050u 1.6058923 128.2500u 1.6047333 128.5000u 1.6035680 128.7500u 1.6024205 128.9950u 1.6013138 129.0050u 1.5792921 129.2500u 1.5788240
+ 129.5000u 1.5783735 129.7500u 1.5779506 129.9950u 1.5775632 130.0050u 1.5775632 130.2500u 1.5779506 130.5000u 1.5783735 130.7500u 1.5788240 130.9950u 1.5792921
+ 131.0050u 1.6013138 131.2500u 1.6024205 131.5000u 1.6035680 131.7500u 1.6047333 131.9950u 1.6058923 132.0050u 1.5893064 132.2500u 1.5884699 132.5000u 1.5876398
+ 132.7500u 1.5868337 132.9950u 1.5860674 133.0050u 1.5750249 133.2500u 1.5750016 133.5000u 1.5750064 133.7500u 1.5750402 133.9950u 1.5751012 134.0050u 1.5871158
+ 134.2500u 1.5879138 134.5000u 1.5887519 134.7500u 1.5896136 134.9950u 1.5904806 135.0050u 1.6213260 135.2500u 1.6226647 135.5000u 1.6240412 135.7500u 1.6254277
+ 135.9950u 1.6267957 136.0050u 1.5786617 136.2500u 1.5782295 136.5000u 1.5778159 136.7500u 1.5774301 136.9950u 1.5770791 137.0050u 1.5780969 137.2500u 1.5785206
+ 137.5000u 1.5789802 137.7500u 1.5794673 137.9950u 1.5799709 138.0050u 1.6028239 138.2500u 1.6039544 138.5000u 1.6051257 138.7500u 1.6063142 138.9950u 1.6074953
+ 139.0050u 1.6441449 139.2500u 1.6455847 139.5000u 1.6470555 139.7500u 1.6485275 139.9950u 1.6499705 140.0050u 1.5750000 140.2500u 1.5750145 140.5000u 1.5750578
+ 140.7500u 1.5751301 140.9950u 1.5752289 141.0050u 1.5882072 141.2500u 1.5890365 141.5000u 1.5899060 141.7500u 1.5907986 141.9950u 1.5916955 142.0050u 1.6231499
+ 142.2500u 1.6245023 142.5000u 1.6258920 142.7500u 1.6272911 142.9950u 1.6286706 143.0050u 1.6675370 143.2500u 1.6689369 143.5000u 1.6703580 143.7500u 1.6717714
+ 143.9950u 1.6731483 144.0050u 1.5786799 144.2500u 1.5791395 144.5000u 1.5796356 144.7500u 1.5801589 144.9950u 1.5806978 145.0050u 1.6043663 145.2500u 1.6055199
+ 145.5000u 1.6067141 145.7500u 1.6079250 145.9950u 1.6091274 146.0050u 1.6461042 146.2500u 1.6475461 146.5000u 1.6490183 146.7500u 1.6504909 146.9950u 1.6519338
+ 147.0050u 1.6892125 147.2500u 1.6904354 147.5000u 1.6916678 147.7500u 1.6928841 147.9950u 1.6940601 148.0050u 1.5893410 148.2500u 1.5902010 148.5000u 1.5911012
+ 148.7500u 1.5920242 148.9950u 1.5929504 149.0050u 1.6249923 149.2500u 1.6263574 149.5000u 1.6277594 149.7500u 1.6291700 149.9950u 1.6305601 150.0050u 1.6694399
+ 150.2500u 1.6708300 150.5000u 1.6722406 150.7500u 1.6736426 150.9950u 1.6750077 151.0050u 1.7070496 151.2500u 1.7079758 151.5000u 1.7088988 151.7500u 1.7097990
+ 151.9950u 1.7106590 152.0050u 1.6059399 152.2500u 1.6071159 152.5000u 1.6083322 152.7500u 1.6095646 152.9950u 1.6107875 153.0050u 1.6480662 153.2500u 1.6495091
+ 153.5000u 1.6509817 153.7500u 1.6524539 153.9950u 1.6538958 154.0050u 1.6908726 154.2500u 1.6920750 154.5000u 1.6932859 154.7500u 1.6944801 154.9950u 1.6956337
+ 155.0050u 1.7193022 155.2500u 1.7198411 155.5000u 1.7203644 155.7500u 1.7208605 155.9950u 1.7213201 156.0050u 1.6268517 156.2500u 1.6282286 156.5000u 1.6296420
+ 156.7500u 1.6310631 156.9950u 1.6324630 157.0050u 1.6713294 157.2500u 1.6727089 157.5000u 1.6741080 157.7500u 1.6754977 157.9950u 1.6768501 158.0050u 1.7083045
+ 158.2500u 1.7092014 158.5000u 1.7100940 158.7500u 1.7109635 158.9950u 1.7117928 159.0050u 1.7247711 159.2500u 1.7248699 159.5000u 1.7249422 159.7500u 1.7249855
+ 159.9950u 1.7250000 160.0050u 1.6500295 160.2500u 1.6514725 160.5000u 1.6529445 160.7500u 1.6544153 160.9950u 1.6558551 161.0050u 1.6925047 161.2500u 1.6936858
+ 161.5000u 1.6948743 161.7500u 1.6960456 161.9950u 1.6971761 162.0050u 1.7200291 162.2500u 1.7205327 162.5000u 1.7210198 162.7500u 1.7214794 162.9950u 1.7219031
+ 163.0050u 1.7229209 163.2500u 1.7225699 163.5000u 1.7221841 163.7500u 1.7217705 163.9950u 1.7213383 164.0050u 1.6732043 164.2500u 1.6745723 164.5000u 1.6759588
+ 164.7500u 1.6773353 164.9950u 1.6786740 165.0050u 1.7095194 165.2500u 1.7103864 165.5000u 1.7112481 165.7500u 1.7120862 165.9950u 1.7128842 166.0050u 1.7248988
+ 166.2500u 1.7249598 166.5000u 1.7249936 166.7500u 1.7249984 166.9950u 1.7249751 167.0050u 1.7139326 167.2500u 1.7131663 167.5000u 1.7123602 167.7500u 1.7115301
+ 167.9950u 1.7106936 168.0050u 1.6941077 168.2500u 1.6952667 168.5000u 1.6964320 168.7500u 1.6975795 168.9950u 1.6986862 169.0050u 1.7207079 169.2500u 1.7211760
+ 169.5000u 1.7216265 169.7500u 1.7220494 169.9950u 1.7224368 170.0050u 1.7224368 170.2500u 1.7220494 170.5000u 1.7216265 170.7500u 1.7211760 170.9950u 1.7207079
+ 171.0050u 1.6986862 171.2500u 1.6975795 171.5000u 1.6964320 171.7500u 1.6952667 171.9950u 1.6941077 172.0050u 1.7106936 172.2500u 1.7115301 172.5000u 1.7123602
+ 172.7500u 1.7131663 172.9950u 1.7139326 173.0050u 1.7249751 173.2500u 1.7249984 173.5000u 1.7249936 173.7500u 1.7249598 173.9950u 1.7248988 174.0050u 1.7128842
+ 174.2500u 1.7120862 174.5000u 1.7112481 174.7500u 1.7103864 174.9950u 1.7095194 175.0050u 1.6786740 175.2500u 1.6773353 175.5000u 1.6759588 175.7500u 1.6745723
+ 175.9950u 1.6732043 176.0050u 1.7213383 176.2500u 1.7217705 176.5000u 1.7221841 176.7500u 1.7225699 176.9950u 1.7229209 177.0050u 1.7219031 177.2500u 1.7214794
+ 177.5000u 1.7210198 177.7500u 1.7205327 177.9950u 1.7200291 178.0050u 1.6971761 178.2500u 1.6960456 178.5000u 1.6948743 178.7500u 1.6936858 178.9950u 1.6925047
+ 179.0050u 1.6558551 179.2500u 1.6544153 179.5000u 1.6529445 179.7500u 1.6514725 179.9950u 1.6500295 180.0050u 1.7250000 180.2500u 1.7249855 180.5000u 1.7249422
+ 180.7500u 1.7248699 180.9950u 1.7247711 181.0050u 1.7117928 181.2500u 1.7109635 181.5000u 1.7100940 181.7500u 1.7092014 181.9950u 1.7083045 182.0050u 1.6768501
+ 182.2500u 1.6754977 182.5000u 1.6741080 182.7500u 1.6727089 182.9950u 1.6713294 183.0050u 1.6324630 183.2500u 1.6310631 183.5000u 1.6296420 183.7500u 1.6282286
+ 183.9950u 1.6268517 184.0050u 1.7213201 184.2500u 1.7208605 184.5000u 1.7203644 184.7500u 1.7198411 184.9950u 1.7193022 185.0050u 1.6956337 185.2500u 1.6944801
+ 185.5000u 1.6932859 185.7500u 1.6920750 185.9950u 1.6908726 186.0050u 1.6538958 186.2500u 1.6524539 186.5000u 1.6509817 186.7500u 1.6495091 186.9950u 1.6480662
+ 187.0050u 1.6107875 187.2500u 1.6095646 187.5000u 1.6083322 187.7500u 1.6071159 187.9950u 1.6059399 188.0050u 1.7106590 188.2500u 1.7097990 188.5000u 1.7088988
+ 188.7500u 1.7079758 188.9950u 1.7070496 189.0050u 1.6750077 189.2500u 1.6736426 189.5000u 1.6722406 189.7500u 1.6708300 189.9950u 1.6694399 190.0050u 1.6305601
+ 190.2500u 1.6291700 190.5000u 1.6277594 190.7500u 1.6263574 190.9950u 1.6249923 191.0050u 1.5929504 191.2500u 1.5920242 191.5000u 1.5911012 191.7500u 1.5902010
+ 191.9950u 1.5893410 192.0050u 1.6940601 192.2500u 1.6928841 192.5000u 1.6916678 192.7500u 1.6904354 192.9950u 1.6892125 193.0050u 1.6519338 193.2500u 1.6504909
+ 193.5000u 1.6490183 193.7500u 1.6475461 193.9950u 1.6461042 194.0050u 1.6091274 194.2500u 1.6079250 194.5000u 1.6067141 194.7500u 1.6055199 194.9950u 1.6043663
+ 195.0050u 1.5806978 195.2500u 1.5801589 195.5000u 1.5796356 195.7500u 1.5791395 195.9950u 1.5786799 196.0050u 1.6731483 196.2500u 1.6717714 196.5000u 1.6703580
+ 196.7500u 1.6689369 196.9950u 1.6675370 197.0050u 1.6286706 197.2500u 1.6272911 197.5000u 1.6258920 197.7500u 1.6245023 197.9950u 1.6231499 198.0050u 1.5916955
+ 198.2500u 1.5907986 198.5000u 1.5899060 198.7500u 1.5890365 198.9950u 1.5882072 199.0050u 1.5752289 199.2500u 1.5751301 199.5000u 1.5750578 199.7500u 1.5750145
+ 199.9950u 1.5750000 200.0050u 1.6499705 200.2500u 1.6485275 200.5000u 1.6470555 200.7500u 1.6455847 200.9950u 1.6441449 201.0050u 1.6074953 201.2500u 1.6063142
+ 201.5000u 1.6051257 201.7500u 1.6039544 201.9950u 1.6028239 202.0050u 1.5799709 202.2500u 1.5794673 202.5000u 1.5789802 202.7500u 1.5785206 202.9950u 1.5780969
+ 203.0050u 1.5770791 203.2500u 1.5774301 203.5000u 1.5778159 203.7500u 1.5782295 203.9950u 1.5786617 204.0050u 1.6267957 204.2500u 1.6254277 204.5000u 1.6240412
+ 204.7500u 1.6226647 204.9950u 1.6213260 205.0050u 1.5904806 205.2500u 1.5896136 205.5000u 1.5887519 205.7500u 1.5879138 205.9950u 1.5871158 206.0050u 1.5751012
+ 206.2500u 1.5750402 206.5000u 1.5750064 206.7500u 1.5750016 206.9950u 1.5750249 207.0050u 1.5860674 207.2500u 1.5868337 207.5000u 1.5876398 207.7500u 1.5884699
+ 207.9950u 1.5893064 208.0050u 1.6058923 208.2500u 1.6047333 208.5000u 1.6035680 208.7500u 1.6024205 208.9950u 1.6013138 209.0050u 1.5792921 209.2500u 1.5788240
+ 209.5000u 1.5783735 209.7500u 1.5779506 209.9950u 1.5775632 210.0050u 1.5775632 210.2500u 1.5779506 210.5000u 1.5783735 210.7500u 1.5788240 210.9950u 1.5792921
+ 211.0050u 1.6013138 211.2500u 1.6024205 211.5000u 1.6035680 211.7500u 1.6047333 211.9950u 1.6058923 212.0050u 1.5893064 212.2500u 1.5884699 212.5000u 1.5876398
+ 212.7500u 1.5868337 212.9950u 1.5860674 213.0050u 1.5750249 213.2500u 1.5750016 213.5000u 1.5750064 213.7500u 1.5750402 213.9950u 1.5751012 214.0050u 1.5871158
+ 214.2500u 1.5879138 214.5000u 1.5887519 214.7500u 1.5896136 214.9950u 1.5904806 215.0050u 1.6213260 215.2500u 1.6226647 215.5000u 1.6240412 215.7500u 1.6254277
+ 215.9950u 1.6267957 216.0050u 1.5786617 216.2500u 1.5782295 216.5000u 1.5778159 216.7500u 1.5774301 216.9950u 1.5770791 217.0050u 1.5780969 217.2500u 1.5785206
+ 217.5000u 1.5789802 217.7500u 1.5794673 217.9950u 1.5799709 218.0050u 1.6028239 218.2500u 1.6039544 218.5000u 1.6051257 218.7500u 1.6063142 218.9950u 1.6074953
+ 219.0050u 1.6441449 219.2500u 1.6455847 219.5000u 1.6470555 219.7500u 1.6485275 219.9950u 1.6499705 220.0050u 1.5750000 220.2500u 1.5750145 220.5000u 1.5750578
+ 220.7500u 1.5751301 220.9950u 1.5752289 221.0050u 1.5882072 221.2500u 1.5890365 221.5000u 1.5899060 221.7500u 1.5907986 221.9950u 1.5916955 222.0050u 1.6231499
+ 222.2500u 1.6245023 222.5000u 1.6258920 222.7500u 1.6272911 222.9950u 1.6286706 223.0050u 1.6675370 223.2500u 1.6689369 223.5000u 1.6703580 223.7500u 1.6717714
+ 223.9950u 1.6731483 224.0050u 1.5786799 224.2500u 1.5791395 224.5000u 1.5796356 224.7500u 1.5801589 224.9950u 1.5806978 225.0050u 1.6043663 225.2500u 1.6055199
+ 225.5000u 1.6067141 225.7500u 1.6079250 225.9950u 1.6091274 226.0050u 1.6461042 226.2500u 1.6475461 226.5000u 1.6490183 226.7500u 1.6504909 226.9950u 1.6519338
+ 227.0050u 1.6892125 227.2500u 1.6904354 227.5000u 1.6916678 227.7500u 1.6928841 227.9950u 1.6940601 228.0050u 1.5893410 228.2500u 1.5902010 228.5000u 1.5911012
+ 228.7500u 1.5920242 228.9950u 1.5929504 229.0050u 1.6249923 229.2500u 1.6263574 229.5000u 1.6277594 229.7500u 1.6291700 229.9950u 1.6305601 230.0050u 1.6694399
+ 230.2500u 1.6708300 230.5000u 1.6722406 230.7500u 1.6736426 230.9950u 1.6750077 231.0050u 1.7070496 231.2500u 1.7079758 231.5000u 1.7088988 231.7500u 1.7097990
+ 231.9950u 1.7106590 232.0050u 1.6059399 232.2500u 1.6071159 232.5000u 1.6083322 232.7500u 1.6095646 232.9950u 1.6107875 233.0050u 1.6480662 233.2500u 1.6495091
+ 233.5000u 1.6509817 233.7500u 1.6524539 233.9950u 1.6538958 234.0050u 1.6908726 234.2500u 1.6920750 234.5000u 1.6932859 234.7500u 1.6944801 234.9950u 1.6956337
+ 235.0050u 1.7193022 235.2500u 1.7198411 235.5000u 1.7203644 235.7500u 1.7208605 235.9950u 1.7213201 236.0050u 1.6268517 236.2500u 1.6282286 236.5000u 1.6296420
+ 236.7500u 1.6310631 236.9950u 1.6324630 237.0050u 1.6713294 237.2500u 1.6727089 237.5000u 1.6741080 237.7500u 1.6754977 237.9950u 1.6768501 238.0050u 1.7083045
+ 238.2500u 1.7092014 238.5000u 1.7100940 238.7500u 1.7109635 238.9950u 1.7117928 239.0050u 1.7247711 239.2500u 1.7248699 239.5000u 1.7249422 239.7500u 1.7249855
+ 239.9950u 1.7250000
+ )
Vmux_n mux_n 0 PWL(
+ 0.0000u 1.6499705 0.0050u 1.6499705 0.2500u 1.6485275 0.5000u 1.6470555 0.7500u 1.6455847 0.9950u 1.6441449 1.0050u 1.6074953 1.2500u 1.6063142
+ 1.5000u 1.6051257 1.7500u 1.6039544 1.9950u 1.6028239 2.0050u 1.5799709 2.2500u 1.5794673 2.5000u 1.5789802 2.7500u 1.5785206 2.9950u 1.5780969
+ 3.0050u 1.5770791 3.2500u 1.5774301 3.5000u 1.5778159 3.7500u 1.5782295 3.9950u 1.5786617 4.0050u 1.6267957 4.2500u 1.6254277 4.5000u 1.6240412
+ 4.7500u 1.6226647 4.9950u 1.6213260 5.0050u 1.5904806 5.2500u 1.5896136 5.5000u 1.5887519 5.7500u 1.5879138 5.9950u 1.5871158 6.0050u 1.5751012
+ 6.2500u 1.5750402 6.5000u 1.5750064 6.7500u 1.5750016 6.9950u 1.5750249 7.0050u 1.5860674 7.2500u 1.5868337 7.5000u 1.5876398 7.7500u 1.5884699
+ 7.9950u 1.5893064 8.0050u 1.6058923 8.2500u 1.6047333 8.5000u 1.6035680 8.7500u 1.6024205 8.9950u 1.6013138 9.0050u 1.5792921 9.2500u 1.5788240
+ 9.5000u 1.5783735 9.7500u 1.5779506 9.9950u 1.5775632 10.0050u 1.5775632 10.2500u 1.5779506 10.5000u 1.5783735 10.7500u 1.5788240 10.9950u 1.5792921
+ 11.0050u 1.6013138 11.2500u 1.6024205 11.5000u 1.6035680 11.7500u 1.6047333 11.9950u 1.6058923 12.0050u 1.5893064 12.2500u 1.5884699 12.5000u 1.5876398
+ 12.7500u 1.5868337 12.9950u 1.5860674 13.0050u 1.5750249 13.2500u 1.5750016 13.5000u 1.5750064 13.7500u 1.5750402 13.9950u 1.5751012 14.0050u 1.5871158
+ 14.2500u 1.5879138 14.5000u 1.5887519 14.7500u 1.5896136 14.9950u 1.5904806 15.0050u 1.6213260 15.2500u 1.6226647 15.5000u 1.6240412 15.7500u 1.6254277
+ 15.9950u 1.6267957 16.0050u 1.5786617 16.2500u 1.5782295 16.5000u 1.5778159 16.7500u 1.5774301 16.9950u 1.5770791 17.0050u 1.5780969 17.2500u 1.5785206
+ 17.5000u 1.5789802 17.7500u 1.5794673 17.9950u 1.5799709 18.0050u 1.6028239 18.2500u 1.6039544 18.5000u 1.6051257 18.7500u 1.6063142 18.9950u 1.6074953
+ 19.0050u 1.6441449 19.2500u 1.6455847 19.5000u 1.6470555 19.7500u 1.6485275 19.9950u 1.6499705 20.0050u 1.5750000 20.2500u 1.5750145 20.5000u 1.5750578
+ 20.7500u 1.5751301 20.9950u 1.5752289 21.0050u 1.5882072 21.2500u 1.5890365 21.5000u 1.5899060 21.7500u 1.5907986 21.9950u 1.5916955 22.0050u 1.6231499
+ 22.2500u 1.6245023 22.5000u 1.6258920 22.7500u 1.6272911 22.9950u 1.6286706 23.0050u 1.6675370 23.2500u 1.6689369 23.5000u 1.6703580 23.7500u 1.6717714
+ 23.9950u 1.6731483 24.0050u 1.5786799 24.2500u 1.5791395 24.5000u 1.5796356 24.7500u 1.5801589 24.9950u 1.5806978 25.0050u 1.6043663 25.2500u 1.6055199
+ 25.5000u 1.6067141 25.7500u 1.6079250 25.9950u 1.6091274 26.0050u 1.6461042 26.2500u 1.6475461 26.5000u 1.6490183 26.7500u 1.6504909 26.9950u 1.6519338
+ 27.0050u 1.6892125 27.2500u 1.6904354 27.5000u 1.6916678 27.7500u 1.6928841 27.9950u 1.6940601 28.0050u 1.5893410 28.2500u 1.5902010 28.5000u 1.5911012
+ 28.7500u 1.5920242 28.9950u 1.5929504 29.0050u 1.6249923 29.2500u 1.6263574 29.5000u 1.6277594 29.7500u 1.6291700 29.9950u 1.6305601 30.0050u 1.6694399
+ 30.2500u 1.6708300 30.5000u 1.6722406 30.7500u 1.6736426 30.9950u 1.6750077 31.0050u 1.7070496 31.2500u 1.7079758 31.5000u 1.7088988 31.7500u 1.7097990
+ 31.9950u 1.7106590 32.0050u 1.6059399 32.2500u 1.6071159 32.5000u 1.6083322 32.7500u 1.6095646 32.9950u 1.6107875 33.0050u 1.6480662 33.2500u 1.6495091
+ 33.5000u 1.6509817 33.7500u 1.6524539 33.9950u 1.6538958 34.0050u 1.6908726 34.2500u 1.6920750 34.5000u 1.6932859 34.7500u 1.6944801 34.9950u 1.6956337
+ 35.0050u 1.7193022 35.2500u 1.7198411 35.5000u 1.7203644 35.7500u 1.7208605 35.9950u 1.7213201 36.0050u 1.6268517 36.2500u 1.6282286 36.5000u 1.6296420
+ 36.7500u 1.6310631 36.9950u 1.6324630 37.0050u 1.6713294 37.2500u 1.6727089 37.5000u 1.6741080 37.7500u 1.6754977 37.9950u 1.6768501 38.0050u 1.7083045
+ 38.2500u 1.7092014 38.5000u 1.7100940 38.7500u 1.7109635 38.9950u 1.7117928 39.0050u 1.7247711 39.2500u 1.7248699 39.5000u 1.7249422 39.7500u 1.7249855
+ 39.9950u 1.7250000 40.0050u 1.6500295 40.2500u 1.6514725 40.5000u 1.6529445 40.7500u 1.6544153 40.9950u 1.6558551 41.0050u 1.6925047 41.2500u 1.6936858
+ 41.5000u 1.6948743 41.7500u 1.6960456 41.9950u 1.6971761 42.0050u 1.7200291 42.2500u 1.7205327 42.5000u 1.7210198 42.7500u 1.7214794 42.9950u 1.7219031
+ 43.0050u 1.7229209 43.2500u 1.7225699 43.5000u 1.7221841 43.7500u 1.7217705 43.9950u 1.7213383 44.0050u 1.6732043 44.2500u 1.6745723 44.5000u 1.6759588
+ 44.7500u 1.6773353 44.9950u 1.6786740 45.0050u 1.7095194 45.2500u 1.7103864 45.5000u 1.7112481 45.7500u 1.7120862 45.9950u 1.7128842 46.0050u 1.7248988
+ 46.2500u 1.7249598 46.5000u 1.7249936 46.7500u 1.7249984 46.9950u 1.7249751 47.0050u 1.7139326 47.2500u 1.7131663 47.5000u 1.7123602 47.7500u 1.7115301
+ 47.9950u 1.7106936 48.0050u 1.6941077 48.2500u 1.6952667 48.5000u 1.6964320 48.7500u 1.6975795 48.9950u 1.6986862 49.0050u 1.7207079 49.2500u 1.7211760
+ 49.5000u 1.7216265 49.7500u 1.7220494 49.9950u 1.7224368 50.0050u 1.7224368 50.2500u 1.7220494 50.5000u 1.7216265 50.7500u 1.7211760 50.9950u 1.7207079
+ 51.0050u 1.6986862 51.2500u 1.6975795 51.5000u 1.6964320 51.7500u 1.6952667 51.9950u 1.6941077 52.0050u 1.7106936 52.2500u 1.7115301 52.5000u 1.7123602
+ 52.7500u 1.7131663 52.9950u 1.7139326 53.0050u 1.7249751 53.2500u 1.7249984 53.5000u 1.7249936 53.7500u 1.7249598 53.9950u 1.7248988 54.0050u 1.7128842
+ 54.2500u 1.7120862 54.5000u 1.7112481 54.7500u 1.7103864 54.9950u 1.7095194 55.0050u 1.6786740 55.2500u 1.6773353 55.5000u 1.6759588 55.7500u 1.6745723
+ 55.9950u 1.6732043 56.0050u 1.7213383 56.2500u 1.7217705 56.5000u 1.7221841 56.7500u 1.7225699 56.9950u 1.7229209 57.0050u 1.7219031 57.2500u 1.7214794
+ 57.5000u 1.7210198 57.7500u 1.7205327 57.9950u 1.7200291 58.0050u 1.6971761 58.2500u 1.6960456 58.5000u 1.6948743 58.7500u 1.6936858 58.9950u 1.6925047
+ 59.0050u 1.6558551 59.2500u 1.6544153 59.5000u 1.6529445 59.7500u 1.6514725 59.9950u 1.6500295 60.0050u 1.7250000 60.2500u 1.7249855 60.5000u 1.7249422
+ 60.7500u 1.7248699 60.9950u 1.7247711 61.0050u 1.7117928 61.2500u 1.7109635 61.5000u 1.7100940 61.7500u 1.7092014 61.9950u 1.7083045 62.0050u 1.6768501
+ 62.2500u 1.6754977 62.5000u 1.6741080 62.7500u 1.6727089 62.9950u 1.6713294 63.0050u 1.6324630 63.2500u 1.6310631 63.5000u 1.6296420 63.7500u 1.6282286
+ 63.9950u 1.6268517 64.0050u 1.7213201 64.2500u 1.7208605 64.5000u 1.7203644 64.7500u 1.7198411 64.9950u 1.7193022 65.0050u 1.6956337 65.2500u 1.6944801
+ 65.5000u 1.6932859 65.7500u 1.6920750 65.9950u 1.6908726 66.0050u 1.6538958 66.2500u 1.6524539 66.5000u 1.6509817 66.7500u 1.6495091 66.9950u 1.6480662
+ 67.0050u 1.6107875 67.2500u 1.6095646 67.5000u 1.6083322 67.7500u 1.6071159 67.9950u 1.6059399 68.0050u 1.7106590 68.2500u 1.7097990 68.5000u 1.7088988
+ 68.7500u 1.7079758 68.9950u 1.7070496 69.0050u 1.6750077 69.2500u 1.6736426 69.5000u 1.6722406 69.7500u 1.6708300 69.9950u 1.6694399 70.0050u 1.6305601
+ 70.2500u 1.6291700 70.5000u 1.6277594 70.7500u 1.6263574 70.9950u 1.6249923 71.0050u 1.5929504 71.2500u 1.5920242 71.5000u 1.5911012 71.7500u 1.5902010
+ 71.9950u 1.5893410 72.0050u 1.6940601 72.2500u 1.6928841 72.5000u 1.6916678 72.7500u 1.6904354 72.9950u 1.6892125 73.0050u 1.6519338 73.2500u 1.6504909
+ 73.5000u 1.6490183 73.7500u 1.6475461 73.9950u 1.6461042 74.0050u 1.6091274 74.2500u 1.6079250 74.5000u 1.6067141 74.7500u 1.6055199 74.9950u 1.6043663
+ 75.0050u 1.5806978 75.2500u 1.5801589 75.5000u 1.5796356 75.7500u 1.5791395 75.9950u 1.5786799 76.0050u 1.6731483 76.2500u 1.6717714 76.5000u 1.6703580
+ 76.7500u 1.6689369 76.9950u 1.6675370 77.0050u 1.6286706 77.2500u 1.6272911 77.5000u 1.6258920 77.7500u 1.6245023 77.9950u 1.6231499 78.0050u 1.5916955
+ 78.2500u 1.5907986 78.5000u 1.5899060 78.7500u 1.5890365 78.9950u 1.5882072 79.0050u 1.5752289 79.2500u 1.5751301 79.5000u 1.5750578 79.7500u 1.5750145
+ 79.9950u 1.5750000 80.0050u 1.6499705 80.2500u 1.6485275 80.5000u 1.6470555 80.7500u 1.6455847 80.9950u 1.6441449 81.0050u 1.6074953 81.2500u 1.6063142
+ 81.5000u 1.6051257 81.7500u 1.6039544 81.9950u 1.6028239 82.0050u 1.5799709 82.2500u 1.5794673 82.5000u 1.5789802 82.7500u 1.5785206 82.9950u 1.5780969
+ 83.0050u 1.5770791 83.2500u 1.5774301 83.5000u 1.5778159 83.7500u 1.5782295 83.9950u 1.5786617 84.0050u 1.6267957 84.2500u 1.6254277 84.5000u 1.6240412
+ 84.7500u 1.6226647 84.9950u 1.6213260 85.0050u 1.5904806 85.2500u 1.5896136 85.5000u 1.5887519 85.7500u 1.5879138 85.9950u 1.5871158 86.0050u 1.5751012
+ 86.2500u 1.5750402 86.5000u 1.5750064 86.7500u 1.5750016 86.9950u 1.5750249 87.0050u 1.5860674 87.2500u 1.5868337 87.5000u 1.5876398 87.7500u 1.5884699
+ 87.9950u 1.5893064 88.0050u 1.6058923 88.2500u 1.6047333 88.5000u 1.6035680 88.7500u 1.6024205 88.9950u 1.6013138 89.0050u 1.5792921 89.2500u 1.5788240
+ 89.5000u 1.5783735 89.7500u 1.5779506 89.9950u 1.5775632 90.0050u 1.5775632 90.2500u 1.5779506 90.5000u 1.5783735 90.7500u 1.5788240 90.9950u 1.5792921
+ 91.0050u 1.6013138 91.2500u 1.6024205 91.5000u 1.6035680 91.7500u 1.6047333 91.9950u 1.6058923 92.0050u 1.5893064 92.2500u 1.5884699 92.5000u 1.5876398
+ 92.7500u 1.5868337 92.9950u 1.5860674 93.0050u 1.5750249 93.2500u 1.5750016 93.5000u 1.5750064 93.7500u 1.5750402 93.9950u 1.5751012 94.0050u 1.5871158
+ 94.2500u 1.5879138 94.5000u 1.5887519 94.7500u 1.5896136 94.9950u 1.5904806 95.0050u 1.6213260 95.2500u 1.6226647 95.5000u 1.6240412 95.7500u 1.6254277
+ 95.9950u 1.6267957 96.0050u 1.5786617 96.2500u 1.5782295 96.5000u 1.5778159 96.7500u 1.5774301 96.9950u 1.5770791 97.0050u 1.5780969 97.2500u 1.5785206
+ 97.5000u 1.5789802 97.7500u 1.5794673 97.9950u 1.5799709 98.0050u 1.6028239 98.2500u 1.6039544 98.5000u 1.6051257 98.7500u 1.6063142 98.9950u 1.6074953
+ 99.0050u 1.6441449 99.2500u 1.6455847 99.5000u 1.6470555 99.7500u 1.6485275 99.9950u 1.6499705 100.0050u 1.5750000 100.2500u 1.5750145 100.5000u 1.5750578
+ 100.7500u 1.5751301 100.9950u 1.5752289 101.0050u 1.5882072 101.2500u 1.5890365 101.5000u 1.5899060 101.7500u 1.5907986 101.9950u 1.5916955 102.0050u 1.6231499
+ 102.2500u 1.6245023 102.5000u 1.6258920 102.7500u 1.6272911 102.9950u 1.6286706 103.0050u 1.6675370 103.2500u 1.6689369 103.5000u 1.6703580 103.7500u 1.6717714
+ 103.9950u 1.6731483 104.0050u 1.5786799 104.2500u 1.5791395 104.5000u 1.5796356 104.7500u 1.5801589 104.9950u 1.5806978 105.0050u 1.6043663 105.2500u 1.6055199
+ 105.5000u 1.6067141 105.7500u 1.6079250 105.9950u 1.6091274 106.0050u 1.6461042 106.2500u 1.6475461 106.5000u 1.6490183 106.7500u 1.6504909 106.9950u 1.6519338
+ 107.0050u 1.6892125 107.2500u 1.6904354 107.5000u 1.6916678 107.7500u 1.6928841 107.9950u 1.6940601 108.0050u 1.5893410 108.2500u 1.5902010 108.5000u 1.5911012
+ 108.7500u 1.5920242 108.9950u 1.5929504 109.0050u 1.6249923 109.2500u 1.6263574 109.5000u 1.6277594 109.7500u 1.6291700 109.9950u 1.6305601 110.0050u 1.6694399
+ 110.2500u 1.6708300 110.5000u 1.6722406 110.7500u 1.6736426 110.9950u 1.6750077 111.0050u 1.7070496 111.2500u 1.7079758 111.5000u 1.7088988 111.7500u 1.7097990
+ 111.9950u 1.7106590 112.0050u 1.6059399 112.2500u 1.6071159 112.5000u 1.6083322 112.7500u 1.6095646 112.9950u 1.6107875 113.0050u 1.6480662 113.2500u 1.6495091
+ 113.5000u 1.6509817 113.7500u 1.6524539 113.9950u 1.6538958 114.0050u 1.6908726 114.2500u 1.6920750 114.5000u 1.6932859 114.7500u 1.6944801 114.9950u 1.6956337
+ 115.0050u 1.7193022 115.2500u 1.7198411 115.5000u 1.7203644 115.7500u 1.7208605 115.9950u 1.7213201 116.0050u 1.6268517 116.2500u 1.6282286 116.5000u 1.6296420
+ 116.7500u 1.6310631 116.9950u 1.6324630 117.0050u 1.6713294 117.2500u 1.6727089 117.5000u 1.6741080 117.7500u 1.6754977 117.9950u 1.6768501 118.0050u 1.7083045
+ 118.2500u 1.7092014 118.5000u 1.7100940 118.7500u 1.7109635 118.9950u 1.7117928 119.0050u 1.7247711 119.2500u 1.7248699 119.5000u 1.7249422 119.7500u 1.7249855
+ 119.9950u 1.7250000 120.0050u 1.6500295 120.2500u 1.6514725 120.5000u 1.6529445 120.7500u 1.6544153 120.9950u 1.6558551 121.0050u 1.6925047 121.2500u 1.6936858
+ 121.5000u 1.6948743 121.7500u 1.6960456 121.9950u 1.6971761 122.0050u 1.7200291 122.2500u 1.7205327 122.5000u 1.7210198 122.7500u 1.7214794 122.9950u 1.7219031
+ 123.0050u 1.7229209 123.2500u 1.7225699 123.5000u 1.7221841 123.7500u 1.7217705 123.9950u 1.7213383 124.0050u 1.6732043 124.2500u 1.6745723 124.5000u 1.6759588
+ 124.7500u 1.6773353 124.9950u 1.6786740 125.0050u 1.7095194 125.2500u 1.7103864 125.5000u 1.7112481 125.7500u 1.7120862 125.9950u 1.7128842 126.0050u 1.7248988
+ 126.2500u 1.7249598 126.5000u 1.7249936 126.7500u 1.7249984 126.9950u 1.7249751 127.0050u 1.7139326 127.2500u 1.7131663 127.5000u 1.7123602 127.7500u 1.7115301
+ 127.9950u 1.7106936 128.0050u 1.6941077 128.2500u 1.6952667 128.5000u 1.6964320 128.7500u 1.6975795 128.9950u 1.6986862 129.0050u 1.7207079 129.2500u 1.7211760
+ 129.5000u 1.7216265 129.7500u 1.7220494 129.9950u 1.7224368 130.0050u 1.7224368 130.2500u 1.7220494 130.5000u 1.7216265 130.7500u 1.7211760 130.9950u 1.7207079
+ 131.0050u 1.6986862 131.2500u 1.6975795 131.5000u 1.6964320 131.7500u 1.6952667 131.9950u 1.6941077 132.0050u 1.7106936 132.2500u 1.7115301 132.5000u 1.7123602
+ 132.7500u 1.7131663 132.9950u 1.7139326 133.0050u 1.7249751 133.2500u 1.7249984 133.5000u 1.7249936 133.7500u 1.7249598 133.9950u 1.7248988 134.0050u 1.7128842
+ 134.2500u 1.7120862 134.5000u 1.7112481 134.7500u 1.7103864 134.9950u 1.7095194 135.0050u 1.6786740 135.2500u 1.6773353 135.5000u 1.6759588 135.7500u 1.6745723
+ 135.9950u 1.6732043 136.0050u 1.7213383 136.2500u 1.7217705 136.5000u 1.7221841 136.7500u 1.7225699 136.9950u 1.7229209 137.0050u 1.7219031 137.2500u 1.7214794
+ 137.5000u 1.7210198 137.7500u 1.7205327 137.9950u 1.7200291 138.0050u 1.6971761 138.2500u 1.6960456 138.5000u 1.6948743 138.7500u 1.6936858 138.9950u 1.6925047
+ 139.0050u 1.6558551 139.2500u 1.6544153 139.5000u 1.6529445 139.7500u 1.6514725 139.9950u 1.6500295 140.0050u 1.7250000 140.2500u 1.7249855 140.5000u 1.7249422
+ 140.7500u 1.7248699 140.9950u 1.7247711 141.0050u 1.7117928 141.2500u 1.7109635 141.5000u 1.7100940 141.7500u 1.7092014 141.9950u 1.7083045 142.0050u 1.6768501
+ 142.2500u 1.6754977 142.5000u 1.6741080 142.7500u 1.6727089 142.9950u 1.6713294 143.0050u 1.6324630 143.2500u 1.6310631 143.5000u 1.6296420 143.7500u 1.6282286
+ 143.9950u 1.6268517 144.0050u 1.7213201 144.2500u 1.7208605 144.5000u 1.7203644 144.7500u 1.7198411 144.9950u 1.7193022 145.0050u 1.6956337 145.2500u 1.6944801
+ 145.5000u 1.6932859 145.7500u 1.6920750 145.9950u 1.6908726 146.0050u 1.6538958 146.2500u 1.6524539 146.5000u 1.6509817 146.7500u 1.6495091 146.9950u 1.6480662
+ 147.0050u 1.6107875 147.2500u 1.6095646 147.5000u 1.6083322 147.7500u 1.6071159 147.9950u 1.6059399 148.0050u 1.7106590 148.2500u 1.7097990 148.5000u 1.7088988
+ 148.7500u 1.7079758 148.9950u 1.7070496 149.0050u 1.6750077 149.2500u 1.6736426 149.5000u 1.6722406 149.7500u 1.6708300 149.9950u 1.6694399 150.0050u 1.6305601
+ 150.2500u 1.6291700 150.5000u 1.6277594 150.7500u 1.6263574 150.9950u 1.6249923 151.0050u 1.5929504 151.2500u 1.5920242 151.5000u 1.5911012 151.7500u 1.5902010
+ 151.9950u 1.5893410 152.0050u 1.6940601 152.2500u 1.6928841 152.5000u 1.6916678 152.7500u 1.6904354 152.9950u 1.6892125 153.0050u 1.6519338 153.2500u 1.6504909
+ 153.5000u 1.6490183 153.7500u 1.6475461 153.9950u 1.6461042 154.0050u 1.6091274 154.2500u 1.6079250 154.5000u 1.6067141 154.7500u 1.6055199 154.9950u 1.6043663
+ 155.0050u 1.5806978 155.2500u 1.5801589 155.5000u 1.5796356 155.7500u 1.5791395 155.9950u 1.5786799 156.0050u 1.6731483 156.2500u 1.6717714 156.5000u 1.6703580
+ 156.7500u 1.6689369 156.9950u 1.6675370 157.0050u 1.6286706 157.2500u 1.6272911 157.5000u 1.6258920 157.7500u 1.6245023 157.9950u 1.6231499 158.0050u 1.5916955
+ 158.2500u 1.5907986 158.5000u 1.5899060 158.7500u 1.5890365 158.9950u 1.5882072 159.0050u 1.5752289 159.2500u 1.5751301 159.5000u 1.5750578 159.7500u 1.5750145
+ 159.9950u 1.5750000 160.0050u 1.6499705 160.2500u 1.6485275 160.5000u 1.6470555 160.7500u 1.6455847 160.9950u 1.6441449 161.0050u 1.6074953 161.2500u 1.6063142
+ 161.5000u 1.6051257 161.7500u 1.6039544 161.9950u 1.6028239 162.0050u 1.5799709 162.2500u 1.5794673 162.5000u 1.5789802 162.7500u 1.5785206 162.9950u 1.5780969
+ 163.0050u 1.5770791 163.2500u 1.5774301 163.5000u 1.5778159 163.7500u 1.5782295 163.9950u 1.5786617 164.0050u 1.6267957 164.2500u 1.6254277 164.5000u 1.6240412
+ 164.7500u 1.6226647 164.9950u 1.6213260 165.0050u 1.5904806 165.2500u 1.5896136 165.5000u 1.5887519 165.7500u 1.5879138 165.9950u 1.5871158 166.0050u 1.5751012
+ 166.2500u 1.5750402 166.5000u 1.5750064 166.7500u 1.5750016 166.9950u 1.5750249 167.0050u 1.5860674 167.2500u 1.5868337 167.5000u 1.5876398 167.7500u 1.5884699
+ 167.9950u 1.5893064 168.0050u 1.6058923 168.2500u 1.6047333 168.5000u 1.6035680 168.7500u 1.6024205 168.9950u 1.6013138 169.0050u 1.5792921 169.2500u 1.5788240
+ 169.5000u 1.5783735 169.7500u 1.5779506 169.9950u 1.5775632 170.0050u 1.5775632 170.2500u 1.5779506 170.5000u 1.5783735 170.7500u 1.5788240 170.9950u 1.5792921
+ 171.0050u 1.6013138 171.2500u 1.6024205 171.5000u 1.6035680 171.7500u 1.6047333 171.9950u 1.6058923 172.0050u 1.5893064 172.2500u 1.5884699 172.5000u 1.5876398
+ 172.7500u 1.5868337 172.9950u 1.5860674 173.0050u 1.5750249 173.2500u 1.5750016 173.5000u 1.5750064 173.7500u 1.5750402 173.9950u 1.5751012 174.0050u 1.5871158
+ 174.2500u 1.5879138 174.5000u 1.5887519 174.7500u 1.5896136 174.9950u 1.5904806 175.0050u 1.6213260 175.2500u 1.6226647 175.5000u 1.6240412 175.7500u 1.6254277
+ 175.9950u 1.6267957 176.0050u 1.5786617 176.2500u 1.5782295 176.5000u 1.5778159 176.7500u 1.5774301 176.9950u 1.5770791 177.0050u 1.5780969 177.2500u 1.5785206
+ 177.5000u 1.5789802 177.7500u 1.5794673 177.9950u 1.5799709 178.0050u 1.6028239 178.2500u 1.6039544 178.5000u 1.6051257 178.7500u 1.6063142 178.9950u 1.6074953
+ 179.0050u 1.6441449 179.2500u 1.6455847 179.5000u 1.6470555 179.7500u 1.6485275 179.9950u 1.6499705 180.0050u 1.5750000 180.2500u 1.5750145 180.5000u 1.5750578
+ 180.7500u 1.5751301 180.9950u 1.5752289 181.0050u 1.5882072 181.2500u 1.5890365 181.5000u 1.5899060 181.7500u 1.5907986 181.9950u 1.5916955 182.0050u 1.6231499
+ 182.2500u 1.6245023 182.5000u 1.6258920 182.7500u 1.6272911 182.9950u 1.6286706 183.0050u 1.6675370 183.2500u 1.6689369 183.5000u 1.6703580 183.7500u 1.6717714
+ 183.9950u 1.6731483 184.0050u 1.5786799 184.2500u 1.5791395 184.5000u 1.5796356 184.7500u 1.5801589 184.9950u 1.5806978 185.0050u 1.6043663 185.2500u 1.6055199
+ 185.5000u 1.6067141 185.7500u 1.6079250 185.9950u 1.6091274 186.0050u 1.6461042 186.2500u 1.6475461 186.5000u 1.6490183 186.7500u 1.6504909 186.9950u 1.6519338
+ 187.0050u 1.6892125 187.2500u 1.6904354 187.5000u 1.6916678 187.7500u 1.6928841 187.9950u 1.6940601 188.0050u 1.5893410 188.2500u 1.5902010 188.5000u 1.5911012
+ 188.7500u 1.5920242 188.9950u 1.5929504 189.0050u 1.6249923 189.2500u 1.6263574 189.5000u 1.6277594 189.7500u 1.6291700 189.9950u 1.6305601 190.0050u 1.6694399
+ 190.2500u 1.6708300 190.5000u 1.6722406 190.7500u 1.6736426 190.9950u 1.6750077 191.0050u 1.7070496 191.2500u 1.7079758 191.5000u 1.7088988 191.7500u 1.7097990
+ 191.9950u 1.7106590 192.0050u 1.6059399 192.2500u 1.6071159 192.5000u 1.6083322 192.7500u 1.6095646 192.9950u 1.6107875 193.0050u 1.6480662 193.2500u 1.6495091
+ 193.5000u 1.6509817 193.7500u 1.6524539 193.9950u 1.6538958 194.0050u 1.6908726 194.2500u 1.6920750 194.5000u 1.6932859 194.7500u 1.6944801 194.9950u 1.6956337
+ 195.0050u 1.7193022 195.2500u 1.7198411 195.5000u 1.7203644 195.7500u 1.7208605 195.9950u 1.7213201 196.0050u 1.6268517 196.2500u 1.6282286 196.5000u 1.6296420
+ 196.7500u 1.6310631 196.9950u 1.6324630 197.0050u 1.6713294 197.2500u 1.6727089 197.5000u 1.6741080 197.7500u 1.6754977 197.9950u 1.6768501 198.0050u 1.7083045
+ 198.2500u 1.7092014 198.5000u 1.7100940 198.7500u 1.7109635 198.9950u 1.7117928 199.0050u 1.7247711 199.2500u 1.7248699 199.5000u 1.7249422 199.7500u 1.7249855
+ 199.9950u 1.7250000 200.0050u 1.6500295 200.2500u 1.6514725 200.5000u 1.6529445 200.7500u 1.6544153 200.9950u 1.6558551 201.0050u 1.6925047 201.2500u 1.6936858
+ 201.5000u 1.6948743 201.7500u 1.6960456 201.9950u 1.6971761 202.0050u 1.7200291 202.2500u 1.7205327 202.5000u 1.7210198 202.7500u 1.7214794 202.9950u 1.7219031
+ 203.0050u 1.7229209 203.2500u 1.7225699 203.5000u 1.7221841 203.7500u 1.7217705 203.9950u 1.7213383 204.0050u 1.6732043 204.2500u 1.6745723 204.5000u 1.6759588
+ 204.7500u 1.6773353 204.9950u 1.6786740 205.0050u 1.7095194 205.2500u 1.7103864 205.5000u 1.7112481 205.7500u 1.7120862 205.9950u 1.7128842 206.0050u 1.7248988
+ 206.2500u 1.7249598 206.5000u 1.7249936 206.7500u 1.7249984 206.9950u 1.7249751 207.0050u 1.7139326 207.2500u 1.7131663 207.5000u 1.7123602 207.7500u 1.7115301
+ 207.9950u 1.7106936 208.0050u 1.6941077 208.2500u 1.6952667 208.5000u 1.6964320 208.7500u 1.6975795 208.9950u 1.6986862 209.0050u 1.7207079 209.2500u 1.7211760
+ 209.5000u 1.7216265 209.7500u 1.7220494 209.9950u 1.7224368 210.0050u 1.7224368 210.2500u 1.7220494 210.5000u 1.7216265 210.7500u 1.7211760 210.9950u 1.7207079
+ 211.0050u 1.6986862 211.2500u 1.6975795 211.5000u 1.6964320 211.7500u 1.6952667 211.9950u 1.6941077 212.0050u 1.7106936 212.2500u 1.7115301 212.5000u 1.7123602
+ 212.7500u 1.7131663 212.9950u 1.7139326 213.0050u 1.7249751 213.2500u 1.7249984 213.5000u 1.7249936 213.7500u 1.7249598 213.9950u 1.7248988 214.0050u 1.7128842
+ 214.2500u 1.7120862 214.5000u 1.7112481 214.7500u 1.7103864 214.9950u 1.7095194 215.0050u 1.6786740 215.2500u 1.6773353 215.5000u 1.6759588 215.7500u 1.6745723
+ 215.9950u 1.6732043 216.0050u 1.7213383 216.2500u 1.7217705 216.5000u 1.7221841 216.7500u 1.7225699 216.9950u 1.7229209 217.0050u 1.7219031 217.2500u 1.7214794
+ 217.5000u 1.7210198 217.7500u 1.7205327 217.9950u 1.7200291 218.0050u 1.6971761 218.2500u 1.6960456 218.5000u 1.6948743 218.7500u 1.6936858 218.9950u 1.6925047
+ 219.0050u 1.6558551 219.2500u 1.6544153 219.5000u 1.6529445 219.7500u 1.6514725 219.9950u 1.6500295 220.0050u 1.7250000 220.2500u 1.7249855 220.5000u 1.7249422
+ 220.7500u 1.7248699 220.9950u 1.7247711 221.0050u 1.7117928 221.2500u 1.7109635 221.5000u 1.7100940 221.7500u 1.7092014 221.9950u 1.7083045 222.0050u 1.6768501
+ 222.2500u 1.6754977 222.5000u 1.6741080 222.7500u 1.6727089 222.9950u 1.6713294 223.0050u 1.6324630 223.2500u 1.6310631 223.5000u 1.6296420 223.7500u 1.6282286
+ 223.9950u 1.6268517 224.0050u 1.7213201 224.2500u 1.7208605 224.5000u 1.7203644 224.7500u 1.7198411 224.9950u 1.7193022 225.0050u 1.6956337 225.2500u 1.6944801
+ 225.5000u 1.6932859 225.7500u 1.6920750 225.9950u 1.6908726 226.0050u 1.6538958 226.2500u 1.6524539 226.5000u 1.6509817 226.7500u 1.6495091 226.9950u 1.6480662
+ 227.0050u 1.6107875 227.2500u 1.6095646 227.5000u 1.6083322 227.7500u 1.6071159 227.9950u 1.6059399 228.0050u 1.7106590 228.2500u 1.7097990 228.5000u 1.7088988
+ 228.7500u 1.7079758 228.9950u 1.7070496 229.0050u 1.6750077 229.2500u 1.6736426 229.5000u 1.6722406 229.7500u 1.6708300 229.9950u 1.6694399 230.0050u 1.6305601
+ 230.2500u 1.6291700 230.5000u 1.6277594 230.7500u 1.6263574 230.9950u 1.6249923 231.0050u 1.5929504 231.2500u 1.5920242 231.5000u 1.5911012 231.7500u 1.5902010
+ 231.9950u 1.5893410 232.0050u 1.6940601 232.2500u 1.6928841 232.5000u 1.6916678 232.7500u 1.6904354 232.9950u 1.6892125 233.0050u 1.6519338 233.2500u 1.6504909
+ 233.5000u 1.6490183 233.7500u 1.6475461 233.9950u 1.6461042 234.0050u 1.6091274 234.2500u 1.6079250 234.5000u 1.6067141 234.7500u 1.6055199 234.9950u 1.6043663
+ 235.0050u 1.5806978 235.2500u 1.5801589 235.5000u 1.5796356 235.7500u 1.5791395 235.9950u 1.5786799 236.0050u 1.6731483 236.2500u 1.6717714 236.5000u 1.6703580
+ 236.7500u 1.6689369 236.9950u 1.6675370 237.0050u 1.6286706 237.2500u 1.6272911 237.5000u 1.6258920 237.7500u 1.6245023 237.9950u 1.6231499 238.0050u 1.5916955
+ 238.2500u 1.5907986 238.5000u 1.5899060 238.7500u 1.5890365 238.9950u 1.5882072 239.0050u 1.5752289 239.2500u 1.5751301 239.5000u 1.5750578 239.7500u 1.5750145
+ 239.9950u 1.5750000
+ )
