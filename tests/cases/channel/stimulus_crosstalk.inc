* multiplexed input: antennas [1] carry the tone; 240 slots of 1 us
Vmux_p mux_p 0 PWL(
+ 0.0000u 1.6500000 0.0050u 1.6500000 0.2500u 1.6500000 0.5000u 1.6500000 0.7500u 1.6500000 0.9950u 1.6500000 1.0050u 1.6925047 1.2500u 1.6936858
+ 1.5000u 1.6948743 1.7500u 1.6960456 1.9950u 1.6971761 2.0050u 1.6500000 2.2500u 1.6500000 2.5000u 1.6500000 2.7500u 1.6500000 2.9950u 1.6500000
+ 3.0050u 1.6500000 3.2500u 1.6500000 3.5000u 1.6500000 3.7500u 1.6500000 3.9950u 1.6500000 4.0050u 1.6500000 4.2500u 1.6500000 4.5000u 1.6500000
+ 4.7500u 1.6500000 4.9950u 1.6500000 5.0050u 1.7095194 5.2500u 1.7103864 5.5000u 1.7112481 5.7500u 1.7120862 5.9950u 1.7128842 6.0050u 1.6500000
+ 6.2500u 1.6500000 6.5000u 1.6500000 6.7500u 1.6500000 6.9950u 1.6500000 7.0050u 1.6500000 7.2500u 1.6500000 7.5000u 1.6500000 7.7500u 1.6500000
+ 7.9950u 1.6500000 8.0050u 1.6500000 8.2500u 1.6500000 8.5000u 1.6500000 8.7500u 1.6500000 8.9950u 1.6500000 9.0050u 1.7207079 9.2500u 1.7211760
+ 9.5000u 1.7216265 9.7500u 1.7220494 9.9950u 1.7224368 10.0050u 1.6500000 10.2500u 1.6500000 10.5000u 1.6500000 10.7500u 1.6500000 10.9950u 1.6500000
+ 11.0050u 1.6500000 11.2500u 1.6500000 11.5000u 1.6500000 11.7500u 1.6500000 11.9950u 1.6500000 12.0050u 1.6500000 12.2500u 1.6500000 12.5000u 1.6500000
+ 12.7500u 1.6500000 12.9950u 1.6500000 13.0050u 1.7249751 13.2500u 1.7249984 13.5000u 1.7249936 13.7500u 1.7249598 13.9950u 1.7248988 14.0050u 1.6500000
+ 14.2500u 1.6500000 14.5000u 1.6500000 14.7500u 1.6500000 14.9950u 1.6500000 15.0050u 1.6500000 15.2500u 1.6500000 15.5000u 1.6500000 15.7500u 1.6500000
+ 15.9950u 1.6500000 16.0050u 1.6500000 16.2500u 1.6500000 16.5000u 1.6500000 16.7500u 1.6500000 16.9950u 1.6500000 17.0050u 1.7219031 17.2500u 1.7214794
+ 17.5000u 1.7210198 17.7500u 1.7205327 17.9950u 1.7200291 18.0050u 1.6500000 18.2500u 1.6500000 18.5000u 1.6500000 18.7500u 1.6500000 18.9950u 1.6500000
+ 19.0050u 1.6500000 19.2500u 1.6500000 19.5000u 1.6500000 19.7500u 1.6500000 19.9950u 1.6500000 20.0050u 1.6500000 20.2500u 1.6500000 20.5000u 1.6500000
+ 20.7500u 1.6500000 20.9950u 1.6500000 21.0050u 1.7117928 21.2500u 1.7109635 21.5000u 1.7100940 21.7500u 1.7092014 21.9950u 1.7083045 22.0050u 1.6500000
+ 22.2500u 1.6500000 22.5000u 1.6500000 22.7500u 1.6500000 22.9950u 1.6500000 23.0050u 1.6500000 23.2500u 1.6500000 23.5000u 1.6500000 23.7500u 1.6500000
+ 23.9950u 1.6500000 24.0050u 1.6500000 24.2500u 1.6500000 24.5000u 1.6500000 24.7500u 1.6500000 24.9950u 1.6500000 25.0050u 1.6956337 25.2500u 1.6944801
+ 25.5000u 1.6932859 25.7500u 1.6920750 25.9950u 1.6908726 26.0050u 1.6500000 26.2500u 1.6500000 26.5000u 1.6500000 26.7500u 1.6500000 26.9950u 1.6500000
+ 27.0050u 1.6500000 27.2500u 1.6500000 27.5000u 1.6500000 27.7500u 1.6500000 27.9950u 1.6500000 28.0050u 1.6500000 28.2500u 1.6500000 28.5000u 1.6500000
+ 28.7500u 1.6500000 28.9950u 1.6500000 29.0050u 1.6750077 29.2500u 1.6736426 29.5000u 1.6722406 29.7500u 1.6708300 29.9950u 1.6694399 30.0050u 1.6500000
+ 30.2500u 1.6500000 30.5000u 1.6500000 30.7500u 1.6500000 30.9950u 1.6500000 31.0050u 1.6500000 31.2500u 1.6500000 31.5000u 1.6500000 31.7500u 1.6500000
+ 31.9950u 1.6500000 32.0050u 1.6500000 32.2500u 1.6500000 32.5000u 1.6500000 32.7500u 1.6500000 32.9950u 1.6500000 33.0050u 1.6519338 33.2500u 1.6504909
+ 33.5000u 1.6490183 33.7500u 1.6475461 33.9950u 1.6461042 34.0050u 1.6500000 34.2500u 1.6500000 34.5000u 1.6500000 34.7500u 1.6500000 34.9950u 1.6500000
+ 35.0050u 1.6500000 35.2500u 1.6500000 35.5000u 1.6500000 35.7500u 1.6500000 35.9950u 1.6500000 36.0050u 1.6500000 36.2500u 1.6500000 36.5000u 1.6500000
+ 36.7500u 1.6500000 36.9950u 1.6500000 37.0050u 1.6286706 37.2500u 1.6272911 37.5000u 1.6258920 37.7500u 1.6245023 37.9950u 1.6231499 38.0050u 1.6500000
+ 38.2500u 1.6500000 38.5000u 1.6500000 38.7500u 1.6500000 38.9950u 1.6500000 39.0050u 1.6500000 39.2500u 1.6500000 39.5000u 1.6500000 39.7500u 1.6500000
+ 39.9950u 1.6500000 40.0050u 1.6500000 40.2500u 1.6500000 40.5000u 1.6500000 40.7500u 1.6500000 40.9950u 1.6500000 41.0050u 1.6074953 41.2500u 1.6063142
+ 41.5000u 1.6051257 41.7500u 1.6039544 41.9950u 1.6028239 42.0050u 1.6500000 42.2500u 1.6500000 42.5000u 1.6500000 42.7500u 1.6500000 42.9950u 1.6500000
+ 43.0050u 1.6500000 43.2500u 1.6500000 43.5000u 1.6500000 43.7500u 1.6500000 43.9950u 1.6500000 44.0050u 1.6500000 44.2500u 1.6500000 44.5000u 1.6500000
+ 44.7500u 1.6500000 44.9950u 1.6500000 45.0050u 1.5904806 45.2500u 1.5896136 45.5000u 1.5887519 45.7500u 1.5879138 45.9950u 1.5871158 46.0050u 1.6500000
+ 46.2500u 1.6500000 46.5000u 1.6500000 46.7500u 1.6500000 46.9950u 1.6500000 47.0050u 1.6500000 47.2500u 1.6500000 47.5000u 1.6500000 47.7500u 1.6500000
+ 47.9950u 1.6500000 48.0050u 1.6500000 48.2500u 1.6500000 48.5000u 1.6500000 48.7500u 1.6500000 48.9950u 1.6500000 49.0050u 1.5792921 49.2500u 1.5788240
+ 49.5000u 1.5783735 49.7500u 1.5779506 49.9950u 1.5775632 50.0050u 1.6500000 50.2500u 1.6500000 50.5000u 1.6500000 50.7500u 1.6500000 50.9950u 1.6500000
+ 51.0050u 1.6500000 51.2500u 1.6500000 51.5000u 1.6500000 51.7500u 1.6500000 51.9950u 1.6500000 52.0050u 1.6500000 52.2500u 1.6500000 52.5000u 1.6500000
+ 52.7500u 1.6500000 52.9950u 1.6500000 53.0050u 1.5750249 53.2500u 1.5750016 53.5000u 1.5750064 53.7500u 1.5750402 53.9950u 1.5751012 54.0050u 1.6500000
+ 54.2500u 1.6500000 54.5000u 1.6500000 54.7500u 1.6500000 54.9950u 1.6500000 55.0050u 1.6500000 55.2500u 1.6500000 55.5000u 1.6500000 55.7500u 1.6500000
+ 55.9950u 1.6500000 56.0050u 1.6500000 56.2500u 1.6500000 56.5000u 1.6500000 56.7500u 1.6500000 56.9950u 1.6500000 57.0050u 1.5780969 57.2500u 1.5785206
+ 57.5000u 1.5789802 57.7500u 1.5794673 57.9950u 1.5799709 58.0050u 1.6500000 58.2500u 1.6500000 58.5000u 1.6500000 58.7500u 1.6500000 58.9950u 1.6500000
+ 59.0050u 1.6500000 59.2500u 1.6500000 59.5000u 1.6500000 59.7500u 1.6500000 59.9950u 1.6500000 60.0050u 1.6500000 60.2500u 1.6500000 60.5000u 1.6500000
+ 60.7500u 1.6500000 60.9950u 1.6500000 61.0050u 1.5882072 61.2500u 1.5890365 61.5000u 1.5899060 61.7500u 1.5907986 61.9950u 1.5916955 62.0050u 1.6500000
+ 62.2500u 1.6500000 62.5000u 1.6500000 62.7500u 1.6500000 62.9950u 1.6500000 63.0050u 1.6500000 63.2500u 1.6500000 63.5000u 1.6500000 63.7500u 1.6500000
+ 63.9950u 1.6500000 64.0050u 1.6500000 64.2500u 1.6500000 64.5000u 1.6500000 64.7500u 1.6500000 64.9950u 1.6500000 65.0050u 1.6043663 65.2500u 1.6055199
+ 65.5000u 1.6067141 65.7500u 1.6079250 65.9950u 1.6091274 66.0050u 1.6500000 66.2500u 1.6500000 66.5000u 1.6500000 66.7500u 1.6500000 66.9950u 1.6500000
+ 67.0050u 1.6500000 67.2500u 1.6500000 67.5000u 1.6500000 67.7500u 1.6500000 67.9950u 1.6500000 68.0050u 1.6500000 68.2500u 1.6500000 68.5000u 1.6500000
+ 68.7500u 1.6500000 68.9950u 1.6500000 69.0050u 1.6249923 69.2500u 1.6263574 69.5000u 1.6277594 69.7500u 1.6291700 69.9950u 1.6305601 70.0050u 1.6500000
+ 70.2500u 1.6500000 70.5000u 1.6500000 70.7500u 1.6500000 70.9950u 1.6500000 71.0050u 1.6500000 71.2500u 1.6500000 71.5000u 1.6500000 71.7500u 1.6500000
+ 71.9950u 1.6500000 72.0050u 1.6500000 72.2500u 1.6500000 72.5000u 1.6500000 72.7500u 1.6500000 72.9950u 1.6500000 73.0050u 1.6480662 73.2500u 1.6495091
+ 73.5000u 1.6509817 73.7500u 1.6524539 73.9950u 1.6538958 74.0050u 1.6500000 74.2500u 1.6500000 74.5000u 1.6500000 74.7500u 1.6500000 74.9950u 1.6500000
+ 75.0050u 1.6500000 75.2500u 1.6500000 75.5000u 1.6500000 75.7500u 1.6500000 75.9950u 1.6500000 76.0050u 1.6500000 76.2500u 1.6500000 76.5000u 1.6500000
+ 76.7500u 1.6500000 76.9950u 1.6500000 77.0050u 1.6713294 77.2500u 1.6727089 77.5000u 1.6741080 77.7500u 1.6754977 77.9950u 1.6768501 78.0050u 1.6500000
+ 78.2500u 1.6500000 78.5000u 1.6500000 78.7500u 1.6500000 78.9950u 1.6500000 79.0050u 1.6500000 79.2500u 1.6500000 79.5000u 1.6500000 79.7500u 1.6500000
+ 79.9950u 1.6500000 80.0050u 1.6500000 80.2500u 1.6500000 80.5000u 1.6500000 80.7500u 1.6500000 80.9950u 1.6500000 81.0050u 1.6925047 81.2500u 1.6936858
+ 81.5000u 1.6948743 81.7500u 1.6960456 81.9950u 1.6971761 82.0050u 1.6500000 82.2500u 1.6500000 82.5000u 1.6500000 82.7500u 1.6500000 82.9950u 1.6500000
+ 83.0050u 1.6500000 83.2500u 1.6500000 83.5000u 1.6500000 83.7500u 1.6500000 83.9950u 1.6500000 84.0050u 1.6500000 84.2500u 1.6500000 84.5000u 1.6500000
+ 84.7500u 1.6500000 84.9950u 1.6500000 85.0050u 1.7095194 85.2500u 1.7103864 85.5000u 1.7112481 85.7500u 1.7120862 85.9950u 1.7128842 86.0050u 1.6500000
+ 86.2500u 1.6500000 86.5000u 1.6500000 86.7500u 1.6500000 86.9950u 1.6500000 87.0050u 1.6500000 87.2500u 1.6500000 87.5000u 1.6500000 87.7500u 1.6500000
+ 87.9950u 1.6500000 88.0050u 1.6500000 88.2500u 1.6500000 88.5000u 1.6500000 88.7500u 1.6500000 88.9950u 1.6500000 89.0050u 1.7207079 89.2500u 1.7211760
+ 89.5000u 1.7216265 89.7500u 1.7220494 89.9950u 1.7224368 90.0050u 1.6500000 90.2500u 1.6500000 90.5000u 1.6500000 90.7500u 1.6500000 90.9950u 1.6500000
+ 91.0050u 1.6500000 91.2500u 1.6500000 91.5000u 1.6500000 91.7500u 1.6500000 91.9950u 1.6500000 92.0050u 1.6500000 92.2500u 1.6500000 92.5000u 1.6500000
+ 92.7500u 1.6500000 92.9950u 1.6500000 93.0050u 1.7249751 93.2500u 1.7249984 93.5000u 1.7249936 93.7500u 1.7249598 93.9950u 1.7248988 94.0050u 1.6500000
+ 94.2500u 1.6500000 94.5000u 1.6500000 94.7500u 1.6500000 94.9950u 1.6500000 95.0050u 1.6500000 95.2500u 1.6500000 95.5000u 1.6500000 95.7500u 1.6500000
+ 95.9950u 1.6500000 96.0050u 1.6500000 96.2500u 1.6500000 96.5000u 1.6500000 96.7500u 1.6500000 96.9950u 1.6500000 97.0050u 1.7219031 97.2500u 1.7214794
+ 97.5000u 1.7210198 97.7500u 1.7205327 97.9950u 1.7200291 98.0050u 1.6500000 98.2500u 1.6500000 98.5000u 1.6500000 98.7500u 1.6500000 98.9950u 1.6500000
+ 99.0050u 1.6500000 99.2500u 1.6500000 99.5000u 1.6500000 99.7500u 1.6500000 99.9950u 1.6500000 100.0050u 1.6500000 100.2500u 1.6500000 100.5000u 1.6500000
+ 100.7500u 1.6500000 100.9950u 1.6500000 101.0050u 1.7117928 101.2500u 1.7109635 101.5000u 1.7100940 101.7500u 1.7092014 101.9950u 1.7083045 102.0050u 1.6500000
+ 102.2500u 1.6500000 102.5000u 1.6500000 102.7500u 1.6500000 102.9950u 1.6500000 103.0050u 1.6500000 103.2500u 1.6500000 103.5000u 1.6500000 103.7500u 1.6500000
+ 103.9950u 1.6500000 104.0050u 1.6500000 104.2500u 1.6500000 104.5000u 1.6500000 104.7500u 1.6500000 104.9950u 1.6500000 105.0050u 1.6956337 105.2500u 1.6944801
+ 105.5000u 1.6932859 105.7500u 1.6920750 105.9950u 1.6908726 106.0050u 1.6500000 106.2500u 1.6500000 106.5000u 1.6500000 106.7500u 1.6500000 106.9950u 1.6500000
+ 107.0050u 1.6500000 107.2500u 1.6500000 107.5000u 1.6500000 107.7500u 1.6500000 107.9950u 1.6500000 108.0050u 1.6500000 108.2500u 1.6500000 108.5000u 1.6500000
+ 108.7500u 1.6500000 108.9950u 1.6500000 109.0050u 1.6750077 109.2500u 1.6736426 109.5000u 1.6722406 109.7500u 1.6708300 109.9950u 1.6694399 110.0050u 1.6500000
+ 110.2500u 1.6500000 110.5000u 1.6500000 110.7500u 1.6500000 110.9950u 1.6500000 111.0050u 1.6500000 111.2500u 1.6500000 111.5000u 1.6500000 111.7500u 1.6500000
+ 111.9950u 1.6500000 112.0050u 1.6500000 112.2500u 1.6500000 112.5000u 1.6500000 112.7500u 1.6500000 112.9950u 1.6500000 113.0050u 1.6519338 113.2500u 1.6504909
+ 113.5000u 1.6490183 113.7500u 1.6475461 113.9950u 1.6461042 114.0050u 1.6500000 114.2500u 1.6500000 114.5000u 1.6500000 114.7500u 1.6500000 114.9950u 1.6500000
+ 115.0050u 1.6500000 115.2500u 1.6500000 115.5000u 1.6500000 115.7500u 1.6500000 115.9950u 1.6500000 116.0050u 1.6500000 116.2500u 1.6500000 116.5000u 1.6500000
+ 116.7500u 1.6500000 116.9950u 1.6500000 117.0050u 1.6286706 117.2500u 1.6272911 117.5000u 1.6258920 117.7500u 1.6245023 117.9950u 1.6231499 118.0050u 1.6500000
+ 118.2500u 1.6500000 118.5000u 1.6500000 118.7500u 1.6500000 118.9950u 1.6500000 119.0050u 1.6500000 119.2500u 1.6500000 119.5000u 1.6500000 119.7500u 1.6500000
+ 119.9950u 1.6500000 120.0050u 1.6500000 120.2500u 1.6500000 120.5000u 1.6500000 120.7500u 1.6500000 120.9950u 1.6500000 121.0050u 1.6074953 121.2500u 1.6063142
+ 121.5000u 1.6051257 121.7500u 1.6039544 121.9950u 1.6028239 122.0050u 1.6500000 122.2500u 1.6500000 122.5000u 1.6500000 122.7500u 1.6500000 122.9950u 1.6500000
+ 123.0050u 1.6500000 123.2500u 1.6500000 123.5000u 1.6500000 123.7500u 1.6500000 123.9950u 1.6500000 124.0050u 1.6500000 124.2500u 1.6500000 124.5000u 1.6500000
+ 124.7500u 1.6500000 124.9950u 1.6500000 125.0050u 1.5904806 125.2500u 1.5896136 125.5000u 1.5887519 125.7500u 1.5879138 125.9950u 1.5871158 126.0050u 1.6500000
+ 126.2500u 1.6500000 126.5000u 1.6500000 126.7500u 1.6500000 126.9950u 1.6500000 127.0050u 1.6500000 127.2500u 1.6500000 127.5000u 1.6500000 127.7500u 1.6500000
+ 127.9950u 1.6500000 128.0050u 1.6500000 128.2500u 1.6500000 128.5000u 1.6500000 128.7500u 1.6500000 128.9950u 1.6500000 129.0050u 1.5792921 129.2500u 1.5788240
+ 129.5000u 1.5783735 129.7500u 1.5779506 129.9950u 1.5775632 130.0050u 1.6500000 130.2500u 1.6500000 130.5000u 1.6500000 130.7500u 1.6500000 130.9950u 1.6500000
+ 131.0050u 1.6500000 131.2500u 1.6500000 131.5000u 1.6500000 131.7500u 1.6500000 131.9950u 1.6500000 132.0050u 1.6500000 132.2500u 1.6500000 132.5000u 1.6500000
+ 132.7500u 1.6500000 132.9950u 1.6500000 133.0050u 1.5750249 133.2500u 1.5750016 133.5000u 1.5750064 133.7500u 1.5750402 133.9950u 1.5751012 134.0050u 1.6500000
+ 134.2500u 1.6500000 134.5000u 1.6500000 134.7500u 1.6500000 134.9950u 1.6500000 135.0050u 1.6500000 135.2500u 1.6500000 135.5000u 1.6500000 135.7500u 1.6500000
+ 135.9950u 1.6500000 136.0050u 1.6500000 136.2500u 1.6500000 136.5000u 1.6500000 136.7500u 1.6500000 136.9950u 1.6500000 137.0050u 1.5780969 137.2500u 1.5785206
+ 137.5000u 1.5789802 137.7500u 1.5794673 137.9950u 1.5799709 138.0050u 1.6500000 138.2500u 1.6500000 138.5000u 1.6500000 138.7500u 1.6500000 138.9950u 1.6500000
+ 139.0050u 1.6500000 139.2500u 1.6500000 139.5000u 1.6500000 139.7500u 1.6500000 139.9950u 1.6500000 140.0050u 1.6500000 140.2500u 1.6500000 140.5000u 1.6500000
+ 140.7500u 1.6500000 140.9950u 1.6500000 141.0050u 1.5882072 141.2500u 1.5890365 141.5000u 1.5899060 141.7500u 1.5907986 141.9950u 1.5916955 142.0050u 1.6500000
+ 142.2500u 1.6500000 142.5000u 1.6500000 142.7500u 1.6500000 142.9950u 1.6500000 143.0050u 1.6500000 143.2500u 1.6500000 143.5000u 1.6500000 143.7500u 1.6500000
+ 143.9950u 1.6500000 144.0050u 1.6500000 144.2500u 1.6500000 144.5000u 1.6500000 144.7500u 1.6500000 144.9950u 1.6500000 145.0050u 1.6043663 145.2500u 1.6055199
+ 145.5000u 1.6067141 145.7500u 1.6079250 145.9950u 1.6091274 146.0050u 1.6500000 146.2500u 1.6500000 146.5000u 1.6500000 146.7500u 1.6500000 146.9950u 1.6500000
+ 147.0050u 1.6500000 147.2500u 1.6500000 147.5000u 1.6500000 147.7500u 1.6500000 147.9950u 1.6500000 148.0050u 1.6500000 148.2500u 1.6500000 148.5000u 1.6500000
+ 148.7500u 1.6500000 148.9950u 1.6500000 149.0050u 1.6249923 149.2500u 1.6263574 149.5000u 1.6277594 149.7500u 1.6291700 149.9950u 1.6305601 150.0050u 1.6500000
+ 150.2500u 1.6500000 150.5000u 1.6500000 150.7500u 1.6500000 150.9950u 1.6500000 151.0050u 1.6500000 151.2500u 1.6500000 151.5000u 1.6500000 151.7500u 1.6500000
+ 151.9950u 1.6500000 152.0050u 1.6500000 152.2500u 1.6500000 152.5000u 1.6500000 152.7500u 1.6500000 152.9950u 1.6500000 153.0050u 1.6480662 153.2500u 1.6495091
+ 153.5000u 1.6509817 153.7500u 1.6524539 153.9950u 1.6538958 154.0050u 1.6500000 154.2500u 1.6500000 154.5000u 1.6500000 154.7500u 1.6500000 154.9950u 1.6500000
+ 155.0050u 1.6500000 155.2500u 1.6500000 155.5000u 1.6500000 155.7500u 1.6500000 155.9950u 1.6500000 156.0050u 1.6500000 156.2500u 1.6500000 156.5000u 1.6500000
+ 156.7500u 1.6500000 156.9950u 1.6500000 157.0050u 1.6713294 157.2500u 1.6727089 157.5000u 1.6741080 157.7500u 1.6754977 157.9950u 1.6768501 158.0050u 1.6500000
+ 158.2500u 1.6500000 158.5000u 1.6500000 158.7500u 1.6500000 158.9950u 1.6500000 159.0050u 1.6500000 159.2500u 1.6500000 159.5000u 1.6500000 159.7500u 1.6500000
+ 159.9950u 1.6500000 160.0050u 1.6500000 160.2500u 1.6500000 160.5000u 1.6500000 160.7500u 1.6500000 160.9950u 1.6500000 161.0050u 1.6925047 161.2500u 1.6936858
+ 161.5000u 1.6948743 161.7500u 1.6960456 161.9950u 1.6971761 162.0050u 1.6500000 162.2500u 1.6500000 162.5000u 1.6500000 162.7500u 1.6500000 162.9950u 1.6500000
+ 163.0050u 1.6500000 163.2500u 1.6500000 163.5000u 1.6500000 163.7500u 1.6500000 163.9950u 1.6500000 164.0050u 1.6500000 164.2500u 1.6500000 164.5000u 1.6500000
+ 164.7500u 1.6500000 164.9950u 1.6500000 165.0050u 1.7095194 165.2500u 1.7103864 165.5000u 1.7112481 165.7500u 1.7120862 165.9950u 1.7128842 166.0050u 1.6500000
+ 166.2500u 1.6500000 166.5000u 1.6500000 166.7500u 1.6500000 166.9950u 1.6500000 167.0050u 1.6500000 167.2500u 1.6500000 167.5000u 1.6500000 167.7500u 1.6500000
+ 167.9950u 1.6500000 168.0050u 1.6500000 168.2500u 1.6500000 168.5000u 1.6500000 168.7500u 1.6500000 168.9950u 1.6500000 169.0050u 1.7207079 169.2500u 1.7211760
+ 169.5000u 1.7216265 169.7500u 1.7220494 169.9950u 1.7224368 170.0050u 1.6500000 170.2500u 1.6500000 170.5000u 1.6500000 170.7500u 1.6500000 170.9950u 1.6500000
+ 171.0050u 1.6500000 171.2500u 1.6500000 171.5000u 1.6500000 171.7500u 1.6500000 171.9950u 1.6500000 172.0050u 1.6500000 172.2500u 1.6500000 172.5000u 1.6500000
+ 172.7500u 1.6500000 172.9950u 1.6500000 173.0050u 1.7249751 173.2500u 1.7249984 173.5000u 1.7249936 173.7500u 1.7249598 173.9950u 1.7248988 174.0050u 1.6500000
+ 174.2500u 1.6500000 174.5000u 1.6500000 174.7500u 1.6500000 174.9950u 1.6500000 175.0050u 1.6500000 175.2500u 1.6500000 175.5000u 1.6500000 175.7500u 1.6500000
+ 175.9950u 1.6500000 176.0050u 1.6500000 176.2500u 1.6500000 176.5000u 1.6500000 176.7500u 1.6500000 176.9950u 1.6500000 177.0050u 1.7219031 177.2500u 1.7214794
+ 177.5000u 1.7210198 177.7500u 1.7205327 177.9950u 1.7200291 178.0050u 1.6500000 178.2500u 1.6500000 178.5000u 1.6500000 178.7500u 1.6500000 178.9950u 1.6500000
+ 179.0050u 1.6500000 179.2500u 1.6500000 179.5000u 1.6500000 179.7500u 1.6500000 179.9950u 1.6500000 180.0050u 1.6500000 180.2500u 1.6500000 180.5000u 1.6500000
+ 180.7500u 1.6500000 180.9950u 1.6500000 181.0050u 1.7117928 181.2500u 1.7109635 181.5000u 1.7100940 181.7500u 1.7092014 181.9950u 1.7083045 182.0050u 1.6500000
+ 182.2500u 1.6500000 182.5000u 1.6500000 182.7500u 1.6500000 182.9950u 1.6500000 183.0050u 1.6500000 183.2500u 1.6500000 183.5000u 1.6500000 183.7500u 1.6500000
+ 183.9950u 1.6500000 184.0050u 1.6500000 184.2500u 1.6500000 184.5000u 1.6500000 184.7500u 1.6500000 184.9950u 1.6500000 185.0050u 1.6956337 185.2500u 1.6944801
+ 185.5000u 1.6932859 185.7500u 1.6920750 185.9950u 1.6908726 186.0050u 1.6500000 186.2500u 1.6500000 186.5000u 1.6500000 186.7500u 1.6500000 186.9950u 1.6500000
+ 187.0050u 1.6500000 187.2500u 1.6500000 187.5000u 1.6500000 187.7500u 1.6500000 187.9950u 1.6500000 188.0050u 1.6500000 188.2500u 1.6500000 188.5000u 1.6500000
+ 188.7500u 1.6500000 188.9950u 1.6500000 189.0050u 1.6750077 189.2500u 1.6736426 189.5000u 1.6722406 189.7500u 1.6708300 189.9950u 1.6694399 190.0050u 1.6500000
+ 190.2500u 1.6500000 190.5000u 1.6500000 190.7500u 1.6500000 190.9950u 1.6500000 191.0050u 1.6500000 191.2500u 1.6500000 191.5000u 1.6500000 191.7500u 1.6500000
+ 191.9950u 1.6500000 192.0050u 1.6500000 192.2500u 1.6500000 192.5000u 1.6500000 192.7500u 1.6500000 192.9950u 1.6500000 193.0050u 1.6519338 193.2500u 1.6504909
+ 193.5000u 1.6490183 193.7500u 1.6475461 193.9950u 1.6461042 194.0050u 1.6500000 194.2500u 1.6500000 194.5000u 1.6500000 194.7500u 1.6500000 194.9950u 1.6500000
+ 195.0050u 1.6500000 195.2500u 1.6500000 195.5000u 1.6500000 195.7500u 1.6500000 195.9950u 1.6500000 196.0050u 1.6500000 196.2500u 1.6500000 196.5000u 1.6500000
+ 196.7500u 1.6500000 196.9950u 1.6500000 197.0050u 1.6286706 197.2500u 1.6272911 197.5000u 1.6258920 197.7500u 1.6245023 197.9950u 1.6231499 198.0050u 1.6500000
+ 198.2500u 1.6500000 198.5000u 1.6500000 198.7500u 1.6500000 198.9950u 1.6500000 199.0050u 1.6500000 199.2500u 1.6500000 199.5000u 1.6500000 199.7500u 1.6500000
+ 199.9950u 1.6500000 200.0050u 1.6500000 200.2500u 1.6500000 200.5000u 1.6500000 200.7500u 1.6500000 200.9950u 1.6500000 201.0050u 1.6074953 201.2500u 1.6063142
+ 201.5000u 1.6051257 201.7500u 1.6039544 201.9950u 1.6028239 202.0050u 1.6500000 202.2500u 1.6500000 202.5000u 1.6500000 202.7500u 1.6500000 202.9950u 1.6500000
+ 203.0050u 1.6500000 203.2500u 1.6500000 203.5000u 1.6500000 203.7500u 1.6500000 203.9950u 1.6500000 204.0050u 1.6500000 204.2500u 1.6500000 204.5000u 1.6500000
+ 204.7500u 1.6500000 204.9950u 1.6500000 205.0050u 1.5904806 205.2500u 1.5896136 205.5000u 1.5887519 205.7500u 1.5879138 205.9950u 1.5871158 206.0050u 1.6500000
+ 206.2500u 1.6500000 206.5000u 1.6500000 206.7500u 1.6500000 206.9950u 1.6500000 207.0050u 1.6500000 207.2500u 1.6500000 207.5000u 1.6500000 207.7500u 1.6500000
+ 207.9950u 1.6500000 208.0050u 1.6500000 208.2500u 1.6500000 208.5000u 1.6500000 208.7500u 1.6500000 208.9950u 1.6500000 209.0050u 1.5792921 209.2500u 1.5788240
+ 209.5000u 1.5783735 209.7500u 1.5779506 209.9950u 1.5775632 210.0050u 1.6500000 210.2500u 1.6500000 210.5000u 1.6500000 210.7500u 1.6500000 210.9950u 1.6500000
+ 211.0050u 1.6500000 211.2500u 1.6500000 211.5000u 1.6500000 211.7500u 1.6500000 211.9950u 1.6500000 212.0050u 1.6500000 212.2500u 1.6500000 212.5000u 1.6500000
+ 212.7500u 1.6500000 212.9950u 1.6500000 213.0050u 1.5750249 213.2500u 1.5750016 213.5000u 1.5750064 213.7500u 1.5750402 213.9950u 1.5751012 214.0050u 1.6500000
+ 214.2500u 1.6500000 214.5000u 1.6500000 214.7500u 1.6500000 214.9950u 1.6500000 215.0050u 1.6500000 215.2500u 1.6500000 215.5000u 1.6500000 215.7500u 1.6500000
+ 215.9950u 1.6500000 216.0050u 1.6500000 216.2500u 1.6500000 216.5000u 1.6500000 216.7500u 1.6500000 216.9950u 1.6500000 217.0050u 1.5780969 217.2500u 1.5785206
+ 217.5000u 1.5789802 217.7500u 1.5794673 217.9950u 1.5799709 218.0050u 1.6500000 218.2500u 1.6500000 218.5000u 1.6500000 218.7500u 1.6500000 218.9950u 1.6500000
+ 219.0050u 1.6500000 219.2500u 1.6500000 219.5000u 1.6500000 219.7500u 1.6500000 219.9950u 1.6500000 220.0050u 1.6500000 220.2500u 1.6500000 220.5000u 1.6500000
+ 220.7500u 1.6500000 220.9950u 1.6500000 221.0050u 1.5882072 221.2500u 1.5890365 221.5000u 1.5899060 221.7500u 1.5907986 221.9950u 1.5916955 222.0050u 1.6500000
+ 222.2500u 1.6500000 222.5000u 1.6500000 222.7500u 1.6500000 222.9950u 1.6500000 223.0050u 1.6500000 223.2500u 1.6500000 223.5000u 1.6500000 223.7500u 1.6500000
+ 223.9950u 1.6500000 224.0050u 1.6500000 224.2500u 1.6500000 224.5000u 1.6500000 224.7500u 1.6500000 224.9950u 1.6500000 225.0050u 1.6043663 225.2500u 1.6055199
+ 225.5000u 1.6067141 225.7500u 1.6079250 225.9950u 1.6091274 226.0050u 1.6500000 226.2500u 1.6500000 226.5000u 1.6500000 226.7500u 1.6500000 226.9950u 1.6500000
+ 227.0050u 1.6500000 227.2500u 1.6500000 227.5000u 1.6500000 227.7500u 1.6500000 227.9950u 1.6500000 228.0050u 1.6500000 228.2500u 1.6500000 228.5000u 1.6500000
+ 228.7500u 1.6500000 228.9950u 1.6500000 229.0050u 1.6249923 229.2500u 1.6263574 229.5000u 1.6277594 229.7500u 1.6291700 229.9950u 1.6305601 230.0050u 1.6500000
+ 230.2500u 1.6500000 230.5000u 1.6500000 230.7500u 1.6500000 230.9950u 1.6500000 231.0050u 1.6500000 231.2500u 1.6500000 231.5000u 1.6500000 231.7500u 1.6500000
+ 231.9950u 1.6500000 232.0050u 1.6500000 232.2500u 1.6500000 232.5000u 1.6500000 232.7500u 1.6500000 232.9950u 1.6500000 233.0050u 1.6480662 233.2500u 1.6495091
+ 233.5000u 1.6509817 233.7500u 1.6524539 233.9950u 1.6538958 234.0050u 1.6500000 234.2500u 1.6500000 234.5000u 1.6500000 234.7500u 1.6500000 234.9950u 1.6500000
+ 235.0050u 1.6500000 235.2500u 1.6500000 235.5000u 1.6500000 235.7500u 1.6500000 235.9950u 1.6500000 236.0050u 1.6500000 236.2500u 1.6500000 236.5000u 1.6500000
+ 236.7500u 1.6500000 236.9950u 1.6500000 237.0050u 1.6713294 237.2500u 1.6727089 237.5000u 1.6741080 237.7500u 1.6754977 237.9950u 1.6768501 238.0050u 1.6500000
+ 238.2500u 1.6500000 238.5000u 1.6500000 238.7500u 1.6500000 238.9950u 1.6500000 239.0050u 1.6500000 239.2500u 1.6500000 239.5000u 1.6500000 239.7500u 1.6500000
+ 239.9950u 1.6500000
+ )
Vmux_n mux_n 0 PWL(
+ 0.0000u 1.6500000 0.0050u 1.6500000 0.2500u 1.6500000 0.5000u 1.6500000 0.7500u 1.6500000 0.9950u 1.6500000 1.0050u 1.6074953 1.2500u 1.6063142
+ 1.5000u 1.6051257 1.7500u 1.6039544 1.9950u 1.6028239 2.0050u 1.6500000 2.2500u 1.6500000 2.5000u 1.6500000 2.7500u 1.6500000 2.9950u 1.6500000
+ 3.0050u 1.6500000 3.2500u 1.6500000 3.5000u 1.6500000 3.7500u 1.6500000 3.9950u 1.6500000 4.0050u 1.6500000 4.2500u 1.6500000 4.5000u 1.6500000
+ 4.7500u 1.6500000 4.9950u 1.6500000 5.0050u 1.5904806 5.2500u 1.5896136 5.5000u 1.5887519 5.7500u 1.5879138 5.9950u 1.5871158 6.0050u 1.6500000
+ 6.2500u 1.6500000 6.5000u 1.6500000 6.7500u 1.6500000 6.9950u 1.6500000 7.0050u 1.6500000 7.2500u 1.6500000 7.5000u 1.6500000 7.7500u 1.6500000
+ 7.9950u 1.6500000 8.0050u 1.6500000 8.2500u 1.6500000 8.5000u 1.6500000 8.7500u 1.6500000 8.9950u 1.6500000 9.0050u 1.5792921 9.2500u 1.5788240
+ 9.5000u 1.5783735 9.7500u 1.5779506 9.9950u 1.5775632 10.0050u 1.6500000 10.2500u 1.6500000 10.5000u 1.6500000 10.7500u 1.6500000 10.9950u 1.6500000
+ 11.0050u 1.6500000 11.2500u 1.6500000 11.5000u 1.6500000 11.7500u 1.6500000 11.9950u 1.6500000 12.0050u 1.6500000 12.2500u 1.6500000 12.5000u 1.6500000
+ 12.7500u 1.6500000 12.9950u 1.6500000 13.0050u 1.5750249 13.2500u 1.5750016 13.5000u 1.5750064 13.7500u 1.5750402 13.9950u 1.5751012 14.0050u 1.6500000
+ 14.2500u 1.6500000 14.5000u 1.6500000 14.7500u 1.6500000 14.9950u 1.6500000 15.0050u 1.6500000 15.2500u 1.6500000 15.5000u 1.6500000 15.7500u 1.6500000
+ 15.9950u 1.6500000 16.0050u 1.6500000 16.2500u 1.6500000 16.5000u 1.6500000 16.7500u 1.6500000 16.9950u 1.6500000 17.0050u 1.5780969 17.2500u 1.5785206
+ 17.5000u 1.5789802 17.7500u 1.5794673 17.9950u 1.5799709 18.0050u 1.6500000 18.2500u 1.6500000 18.5000u 1.6500000 18.7500u 1.6500000 18.9950u 1.6500000
+ 19.0050u 1.6500000 19.2500u 1.6500000 19.5000u 1.6500000 19.7500u 1.6500000 19.9950u 1.6500000 20.0050u 1.6500000 20.2500u 1.6500000 20.5000u 1.6500000
+ 20.7500u 1.6500000 20.9950u 1.6500000 21.0050u 1.5882072 21.2500u 1.5890365 21.5000u 1.5899060 21.7500u 1.5907986 21.9950u 1.5916955 22.0050u 1.6500000
+ 22.2500u 1.6500000 22.5000u 1.6500000 22.7500u 1.6500000 22.9950u 1.6500000 23.0050u 1.6500000 23.2500u 1.6500000 23.5000u 1.6500000 23.7500u 1.6500000
+ 23.9950u 1.6500000 24.0050u 1.6500000 24.2500u 1.6500000 24.5000u 1.6500000 24.7500u 1.6500000 24.9950u 1.6500000 25.0050u 1.6043663 25.2500u 1.6055199
+ 25.5000u 1.6067141 25.7500u 1.6079250 25.9950u 1.6091274 26.0050u 1.6500000 26.2500u 1.6500000 26.5000u 1.6500000 26.7500u 1.6500000 26.9950u 1.6500000
+ 27.0050u 1.6500000 27.2500u 1.6500000 27.5000u 1.6500000 27.7500u 1.6500000 27.9950u 1.6500000 28.0050u 1.6500000 28.2500u 1.6500000 28.5000u 1.6500000
+ 28.7500u 1.6500000 28.9950u 1.6500000 29.0050u 1.6249923 29.2500u 1.6263574 29.5000u 1.6277594 29.7500u 1.6291700 29.9950u 1.6305601 30.0050u 1.6500000
+ 30.2500u 1.6500000 30.5000u 1.6500000 30.7500u 1.6500000 30.9950u 1.6500000 31.0050u 1.6500000 31.2500u 1.6500000 31.5000u 1.6500000 31.7500u 1.6500000
+ 31.9950u 1.6500000 32.0050u 1.6500000 32.2500u 1.6500000 32.5000u 1.6500000 32.7500u 1.6500000 32.9950u 1.6500000 33.0050u 1.6480662 33.2500u 1.6495091
+ 33.5000u 1.6509817 33.7500u 1.6524539 33.9950u 1.6538958 34.0050u 1.6500000 34.2500u 1.6500000 34.5000u 1.6500000 34.7500u 1.6500000 34.9950u 1.6500000
+ 35.0050u 1.6500000 35.2500u 1.6500000 35.5000u 1.6500000 35.7500u 1.6500000 35.9950u 1.6500000 36.0050u 1.6500000 36.2500u 1.6500000 36.5000u 1.6500000
+ 36.7500u 1.6500000 36.9950u 1.6500000 37.0050u 1.6713294 37.2500u 1.6727089 37.5000u 1.6741080 37.7500u 1.6754977 37.9950u 1.6768501 38.0050u 1.6500000
+ 38.2500u 1.6500000 38.5000u 1.6500000 38.7500u 1.6500000 38.9950u 1.6500000 39.0050u 1.6500000 39.2500u 1.6500000 39.5000u 1.6500000 39.7500u 1.6500000
+ 39.9950u 1.6500000 40.0050u 1.6500000 40.2500u 1.6500000 40.5000u 1.6500000 40.7500u 1.6500000 40.9950u 1.6500000 41.0050u 1.6925047 41.2500u 1.6936858
+ 41.5000u 1.6948743 41.7500u 1.6960456 41.9950u 1.6971761 42.0050u 1.6500000 42.2500u 1.6500000 42.5000u 1.6500000 42.7500u 1.6500000 42.9950u 1.6500000
+ 43.0050u 1.6500000 43.2500u 1.6500000 43.5000u 1.6500000 43.7500u 1.6500000 43.9950u 1.6500000 44.0050u 1.6500000 44.2500u 1.6500000 44.5000u 1.6500000
+ 44.7500u 1.6500000 44.9950u 1.6500000 45.0050u 1.7095194 45.2500u 1.7103864 45.5000u 1.7112481 45.7500u 1.7120862 45.9950u 1.7128842 46.0050u 1.6500000
+ 46.2500u 1.6500000 46.5000u 1.6500000 46.7500u 1.6500000 46.9950u 1.6500000 47.0050u 1.6500000 47.2500u 1.6500000 47.5000u 1.6500000 47.7500u 1.6500000
+ 47.9950u 1.6500000 48.0050u 1.6500000 48.2500u 1.6500000 48.5000u 1.6500000 48.7500u 1.6500000 48.9950u 1.6500000 49.0050u 1.7207079 49.2500u 1.7211760
+ 49.5000u 1.7216265 49.7500u 1.7220494 49.9950u 1.7224368 50.0050u 1.6500000 50.2500u 1.6500000 50.5000u 1.6500000 50.7500u 1.6500000 50.9950u 1.6500000
+ 51.0050u 1.6500000 51.2500u 1.6500000 51.5000u 1.6500000 51.7500u 1.6500000 51.9950u 1.6500000 52.0050u 1.6500000 52.2500u 1.6500000 52.5000u 1.6500000
+ 52.7500u 1.6500000 52.9950u 1.6500000 53.0050u 1.7249751 53.2500u 1.7249984 53.5000u 1.7249936 53.7500u 1.7249598 53.9950u 1.7248988 54.0050u 1.6500000
+ 54.2500u 1.6500000 54.5000u 1.6500000 54.7500u 1.6500000 54.9950u 1.6500000 55.0050u 1.6500000 55.2500u 1.6500000 55.5000u 1.6500000 55.7500u 1.6500000
+ 55.9950u 1.6500000 56.0050u 1.6500000 56.2500u 1.6500000 56.5000u 1.6500000 56.7500u 1.6500000 56.9950u 1.6500000 57.0050u 1.7219031 57.2500u 1.7214794
+ 57.5000u 1.7210198 57.7500u 1.7205327 57.9950u 1.7200291 58.0050u 1.6500000 58.2500u 1.6500000 58.5000u 1.6500000 58.7500u 1.6500000 58.9950u 1.6500000
+ 59.0050u 1.6500000 59.2500u 1.6500000 59.5000u 1.6500000 59.7500u 1.6500000 59.9950u 1.6500000 60.0050u 1.6500000 60.2500u 1.6500000 60.5000u 1.6500000
+ 60.7500u 1.6500000 60.9950u 1.6500000 61.0050u 1.7117928 61.2500u 1.7109635 61.5000u 1.7100940 61.7500u 1.7092014 61.9950u 1.7083045 62.0050u 1.6500000
+ 62.2500u 1.6500000 62.5000u 1.6500000 62.7500u 1.6500000 62.9950u 1.6500000 63.0050u 1.6500000 63.2500u 1.6500000 63.5000u 1.6500000 63.7500u 1.6500000
+ 63.9950u 1.6500000 64.0050u 1.6500000 64.2500u 1.6500000 64.5000u 1.6500000 64.7500u 1.6500000 64.9950u 1.6500000 65.0050u 1.6956337 65.2500u 1.6944801
+ 65.5000u 1.6932859 65.7500u 1.6920750 65.9950u 1.6908726 66.0050u 1.6500000 66.2500u 1.6500000 66.5000u 1.6500000 66.7500u 1.6500000 66.9950u 1.6500000
+ 67.0050u 1.6500000 67.2500u 1.6500000 67.5000u 1.6500000 67.7500u 1.6500000 67.9950u 1.6500000 68.0050u 1.6500000 68.2500u 1.6500000 68.5000u 1.6500000
+ 68.7500u 1.6500000 68.9950u 1.6500000 69.0050u 1.6750077 69.2500u 1.6736426 69.5000u 1.6722406 69.7500u 1.6708300 69.9950u 1.6694399 70.0050u 1.6500000
+ 70.2500u 1.6500000 70.5000u 1.6500000 70.7500u 1.6500000 70.9950u 1.6500000 71.0050u 1.6500000 71.2500u 1.6500000 71.5000u 1.6500000 71.7500u 1.6500000
+ 71.9950u 1.6500000 72.0050u 1.6500000 72.2500u 1.6500000 72.5000u 1.6500000 72.7500u 1.6500000 72.9950u 1.6500000 73.0050u 1.6519338 73.2500u 1.6504909
+ 73.5000u 1.6490183 73.7500u 1.6475461 73.9950u 1.6461042 74.0050u 1.6500000 74.2500u 1.6500000 74.5000u 1.6500000 74.7500u 1.6500000 74.9950u 1.6500000
+ 75.0050u 1.6500000 75.2500u 1.6500000 75.5000u 1.6500000 75.7500u 1.6500000 75.9950u 1.6500000 76.0050u 1.6500000 76.2500u 1.6500000 76.5000u 1.6500000
+ 76.7500u 1.6500000 76.9950u 1.6500000 77.0050u 1.6286706 77.2500u 1.6272911 77.5000u 1.6258920 77.7500u 1.6245023 77.9950u 1.6231499 78.0050u 1.6500000
+ 78.2500u 1.6500000 78.5000u 1.6500000 78.7500u 1.6500000 78.9950u 1.6500000 79.0050u 1.6500000 79.2500u 1.6500000 79.5000u 1.6500000 79.7500u 1.6500000
+ 79.9950u 1.6500000 80.0050u 1.6500000 80.2500u 1.6500000 80.5000u 1.6500000 80.7500u 1.6500000 80.9950u 1.6500000 81.0050u 1.6074953 81.2500u 1.6063142
+ 81.5000u 1.6051257 81.7500u 1.6039544 81.9950u 1.6028239 82.0050u 1.6500000 82.2500u 1.6500000 82.5000u 1.6500000 82.7500u 1.6500000 82.9950u 1.6500000
+ 83.0050u 1.6500000 83.2500u 1.6500000 83.5000u 1.6500000 83.7500u 1.6500000 83.9950u 1.6500000 84.0050u 1.6500000 84.2500u 1.6500000 84.5000u 1.6500000
+ 84.7500u 1.6500000 84.9950u 1.6500000 85.0050u 1.5904806 85.2500u 1.5896136 85.5000u 1.5887519 85.7500u 1.5879138 85.9950u 1.5871158 86.0050u 1.6500000
+ 86.2500u 1.6500000 86.5000u 1.6500000 86.7500u 1.6500000 86.9950u 1.6500000 87.0050u 1.6500000 87.2500u 1.6500000 87.5000u 1.6500000 87.7500u 1.6500000
+ 87.9950u 1.6500000 88.0050u 1.6500000 88.2500u 1.6500000 88.5000u 1.6500000 88.7500u 1.6500000 88.9950u 1.6500000 89.0050u 1.5792921 89.2500u 1.5788240
+ 89.5000u 1.5783735 89.7500u 1.5779506 89.9950u 1.5775632 90.0050u 1.6500000 90.2500u 1.6500000 90.5000u 1.6500000 90.7500u 1.6500000 90.9950u 1.6500000
+ 91.0050u 1.6500000 91.2500u 1.6500000 91.5000u 1.6500000 91.7500u 1.6500000 91.9950u 1.6500000 92.0050u 1.6500000 92.2500u 1.6500000 92.5000u 1.6500000
+ 92.7500u 1.6500000 92.9950u 1.6500000 93.0050u 1.5750249 93.2500u 1.5750016 93.5000u 1.5750064 93.7500u 1.5750402 93.9950u 1.5751012 94.0050u 1.6500000
+ 94.2500u 1.6500000 94.5000u 1.6500000 94.7500u 1.6500000 94.9950u 1.6500000 95.0050u 1.6500000 95.2500u 1.6500000 95.5000u 1.6500000 95.7500u 1.6500000
+ 95.9950u 1.6500000 96.0050u 1.6500000 96.2500u 1.6500000 96.5000u 1.6500000 96.7500u 1.6500000 96.9950u 1.6500000 97.0050u 1.5780969 97.2500u 1.5785206
+ 97.5000u 1.5789802 97.7500u 1.5794673 97.9950u 1.5799709 98.0050u 1.6500000 98.2500u 1.6500000 98.5000u 1.6500000 98.7500u 1.6500000 98.9950u 1.6500000
+ 99.0050u 1.6500000 99.2500u 1.6500000 99.5000u 1.6500000 99.7500u 1.6500000 99.9950u 1.6500000 100.0050u 1.6500000 100.2500u 1.6500000 100.5000u 1.6500000
+ 100.7500u 1.6500000 100.9950u 1.6500000 101.0050u 1.5882072 101.2500u 1.5890365 101.5000u 1.5899060 101.7500u 1.5907986 101.9950u 1.5916955 102.0050u 1.6500000
+ 102.2500u 1.6500000 102.5000u 1.6500000 102.7500u 1.6500000 102.9950u 1.6500000 103.0050u 1.6500000 103.2500u 1.6500000 103.5000u 1.6500000 103.7500u 1.6500000
+ 103.9950u 1.6500000 104.0050u 1.6500000 104.2500u 1.6500000 104.5000u 1.6500000 104.7500u 1.6500000 104.9950u 1.6500000 105.0050u 1.6043663 105.2500u 1.6055199
+ 105.5000u 1.6067141 105.7500u 1.6079250 105.9950u 1.6091274 106.0050u 1.6500000 106.2500u 1.6500000 106.5000u 1.6500000 106.7500u 1.6500000 106.9950u 1.6500000
+ 107.0050u 1.6500000 107.2500u 1.6500000 107.5000u 1.6500000 107.7500u 1.6500000 107.9950u 1.6500000 108.0050u 1.6500000 108.2500u 1.6500000 108.5000u 1.6500000
+ 108.7500u 1.6500000 108.9950u 1.6500000 109.0050u 1.6249923 109.2500u 1.6263574 109.5000u 1.6277594 109.7500u 1.6291700 109.9950u 1.6305601 110.0050u 1.6500000
+ 110.2500u 1.6500000 110.5000u 1.6500000 110.7500u 1.6500000 110.9950u 1.6500000 111.0050u 1.6500000 111.2500u 1.6500000 111.5000u 1.6500000 111.7500u 1.6500000
+ 111.9950u 1.6500000 112.0050u 1.6500000 112.2500u 1.6500000 112.5000u 1.6500000 112.7500u 1.6500000 112.9950u 1.6500000 113.0050u 1.6480662 113.2500u 1.6495091
+ 113.5000u 1.6509817 113.7500u 1.6524539 113.9950u 1.6538958 114.0050u 1.6500000 114.2500u 1.6500000 114.5000u 1.6500000 114.7500u 1.6500000 114.9950u 1.6500000
+ 115.0050u 1.6500000 115.2500u 1.6500000 115.5000u 1.6500000 115.7500u 1.6500000 115.9950u 1.6500000 116.0050u 1.6500000 116.2500u 1.6500000 116.5000u 1.6500000
+ 116.7500u 1.6500000 116.9950u 1.6500000 117.0050u 1.6713294 117.2500u 1.6727089 117.5000u 1.6741080 117.7500u 1.6754977 117.9950u 1.6768501 118.0050u 1.6500000
+ 118.2500u 1.6500000 118.5000u 1.6500000 118.7500u 1.6500000 118.9950u 1.6500000 119.0050u 1.6500000 119.2500u 1.6500000 119.5000u 1.6500000 119.7500u 1.6500000
+ 119.9950u 1.6500000 120.0050u 1.6500000 120.2500u 1.6500000 120.5000u 1.6500000 120.7500u 1.6500000 120.9950u 1.6500000 121.0050u 1.6925047 121.2500u 1.6936858
+ 121.5000u 1.6948743 121.7500u 1.6960456 121.9950u 1.6971761 122.0050u 1.6500000 122.2500u 1.6500000 122.5000u 1.6500000 122.7500u 1.6500000 122.9950u 1.6500000
+ 123.0050u 1.6500000 123.2500u 1.6500000 123.5000u 1.6500000 123.7500u 1.6500000 123.9950u 1.6500000 124.0050u 1.6500000 124.2500u 1.6500000 124.5000u 1.6500000
+ 124.7500u 1.6500000 124.9950u 1.6500000 125.0050u 1.7095194 125.2500u 1.7103864 125.5000u 1.7112481 125.7500u 1.7120862 125.9950u 1.7128842 126.0050u 1.6500000
+ 126.2500u 1.6500000 126.5000u 1.6500000 126.7500u 1.6500000 126.9950u 1.6500000 127.0050u 1.6500000 127.2500u 1.6500000 127.5000u 1.6500000 127.7500u 1.6500000
+ 127.9950u 1.6500000 128.0050u 1.6500000 128.2500u 1.6500000 128.5000u 1.6500000 128.7500u 1.6500000 128.9950u 1.6500000 129.0050u 1.7207079 129.2500u 1.7211760
+ 129.5000u 1.7216265 129.7500u 1.7220494 129.9950u 1.7224368 130.0050u 1.6500000 130.2500u 1.6500000 130.5000u 1.6500000 130.7500u 1.6500000 130.9950u 1.6500000
+ 131.0050u 1.6500000 131.2500u 1.6500000 131.5000u 1.6500000 131.7500u 1.6500000 131.9950u 1.6500000 132.0050u 1.6500000 132.2500u 1.6500000 132.5000u 1.6500000
+ 132.7500u 1.6500000 132.9950u 1.6500000 133.0050u 1.7249751 133.2500u 1.7249984 133.5000u 1.7249936 133.7500u 1.7249598 133.9950u 1.7248988 134.0050u 1.6500000
+ 134.2500u 1.6500000 134.5000u 1.6500000 134.7500u 1.6500000 134.9950u 1.6500000 135.0050u 1.6500000 135.2500u 1.6500000 135.5000u 1.6500000 135.7500u 1.6500000
+ 135.9950u 1.6500000 136.0050u 1.6500000 136.2500u 1.6500000 136.5000u 1.6500000 136.7500u 1.6500000 136.9950u 1.6500000 137.0050u 1.7219031 137.2500u 1.7214794
+ 137.5000u 1.7210198 137.7500u 1.7205327 137.9950u 1.7200291 138.0050u 1.6500000 138.2500u 1.6500000 138.5000u 1.6500000 138.7500u 1.6500000 138.9950u 1.6500000
+ 139.0050u 1.6500000 139.2500u 1.6500000 139.5000u 1.6500000 139.7500u 1.6500000 139.9950u 1.6500000 140.0050u 1.6500000 140.2500u 1.6500000 140.5000u 1.6500000
+ 140.7500u 1.6500000 140.9950u 1.6500000 141.0050u 1.7117928 141.2500u 1.7109635 141.5000u 1.7100940 141.7500u 1.7092014 141.9950u 1.7083045 142.0050u 1.6500000
+ 142.2500u 1.6500000 142.5000u 1.6500000 142.7500u 1.6500000 142.9950u 1.6500000 143.0050u 1.6500000 143.2500u 1.6500000 143.5000u 1.6500000 143.7500u 1.6500000
+ 143.9950u 1.6500000 144.0050u 1.6500000 144.2500u 1.6500000 144.5000u 1.6500000 144.7500u 1.6500000 144.9950u 1.6500000 145.0050u 1.6956337 145.2500u 1.6944801
+ 145.5000u 1.6932859 145.7500u 1.6920750 145.9950u 1.6908726 146.0050u 1.6500000 146.2500u 1.6500000 146.5000u 1.6500000 146.7500u 1.6500000 146.9950u 1.6500000
+ 147.0050u 1.6500000 147.2500u 1.6500000 147.5000u 1.6500000 147.7500u 1.6500000 147.9950u 1.6500000 148.0050u 1.6500000 148.2500u 1.6500000 148.5000u 1.6500000
+ 148.7500u 1.6500000 148.9950u 1.6500000 149.0050u 1.6750077 149.2500u 1.6736426 149.5000u 1.6722406 149.7500u 1.6708300 149.9950u 1.6694399 150.0050u 1.6500000
+ 150.2500u 1.6500000 150.5000u 1.6500000 150.7500u 1.6500000 150.9950u 1.6500000 151.0050u 1.6500000 151.2500u 1.6500000 151.5000u 1.6500000 151.7500u 1.6500000
+ 151.9950u 1.6500000 152.0050u 1.6500000 152.2500u 1.6500000 152.5000u 1.6500000 152.7500u 1.6500000 152.9950u 1.6500000 153.0050u 1.6519338 153.2500u 1.6504909
+ 153.5000u 1.6490183 153.7500u 1.6475461 153.9950u 1.6461042 154.0050u 1.6500000 154.2500u 1.6500000 154.5000u 1.6500000 154.7500u 1.6500000 154.9950u 1.6500000
+ 155.0050u 1.6500000 155.2500u 1.6500000 155.5000u 1.6500000 155.7500u 1.6500000 155.9950u 1.6500000 156.0050u 1.6500000 156.2500u 1.6500000 156.5000u 1.6500000
+ 156.7500u 1.6500000 156.9950u 1.6500000 157.0050u 1.6286706 157.2500u 1.6272911 157.5000u 1.6258920 157.7500u 1.6245023 157.9950u 1.6231499 158.0050u 1.6500000
+ 158.2500u 1.6500000 158.5000u 1.6500000 158.7500u 1.6500000 158.9950u 1.6500000 159.0050u 1.6500000 159.2500u 1.6500000 159.5000u 1.6500000 159.7500u 1.6500000
+ 159.9950u 1.6500000 160.0050u 1.6500000 160.2500u 1.6500000 160.5000u 1.6500000 160.7500u 1.6500000 160.9950u 1.6500000 161.0050u 1.6074953 161.2500u 1.6063142
+ 161.5000u 1.6051257 161.7500u 1.6039544 161.9950u 1.6028239 162.0050u 1.6500000 162.2500u 1.6500000 162.5000u 1.6500000 162.7500u 1.6500000 162.9950u 1.6500000
+ 163.0050u 1.6500000 163.2500u 1.6500000 163.5000u 1.6500000 163.7500u 1.6500000 163.9950u 1.6500000 164.0050u 1.6500000 164.2500u 1.6500000 164.5000u 1.6500000
+ 164.7500u 1.6500000 164.9950u 1.6500000 165.0050u 1.5904806 165.2500u 1.5896136 165.5000u 1.5887519 165.7500u 1.5879138 165.9950u 1.5871158 166.0050u 1.6500000
+ 166.2500u 1.6500000 166.5000u 1.6500000 166.7500u 1.6500000 166.9950u 1.6500000 167.0050u 1.6500000 167.2500u 1.6500000 167.5000u 1.6500000 167.7500u 1.6500000
+ 167.9950u 1.6500000 168.0050u 1.6500000 168.2500u 1.6500000 168.5000u 1.6500000 168.7500u 1.6500000 168.9950u 1.6500000 169.0050u 1.5792921 169.2500u 1.5788240
+ 169.5000u 1.5783735 169.7500u 1.5779506 169.9950u 1.5775632 170.0050u 1.6500000 170.2500u 1.6500000 170.5000u 1.6500000 170.7500u 1.6500000 170.9950u 1.6500000
+ 171.0050u 1.6500000 171.2500u 1.6500000 171.5000u 1.6500000 171.7500u 1.6500000 171.9950u 1.6500000 172.0050u 1.6500000 172.2500u 1.6500000 172.5000u 1.6500000
+ 172.7500u 1.6500000 172.9950u 1.6500000 173.0050u 1.5750249 173.2500u 1.5750016 173.5000u 1.5750064 173.7500u 1.5750402 173.9950u 1.5751012 174.0050u 1.6500000
+ 174.2500u 1.6500000 174.5000u 1.6500000 174.7500u 1.6500000 174.9950u 1.6500000 175.0050u 1.6500000 175.2500u 1.6500000 175.5000u 1.6500000 175.7500u 1.6500000
+ 175.9950u 1.6500000 176.0050u 1.6500000 176.2500u 1.6500000 176.5000u 1.6500000 176.7500u 1.6500000 176.9950u 1.6500000 177.0050u 1.5780969 177.2500u 1.5785206
+ 177.5000u 1.5789802 177.7500u 1.5794673 177.9950u 1.5799709 178.0050u 1.6500000 178.2500u 1.6500000 178.5000u 1.6500000 178.7500u 1.6500000 178.9950u 1.6500000
+ 179.0050u 1.6500000 179.2500u 1.6500000 179.5000u 1.6500000 179.7500u 1.6500000 179.9950u 1.6500000 180.0050u 1.6500000 180.2500u 1.6500000 180.5000u 1.6500000
+ 180.7500u 1.6500000 180.9950u 1.6500000 181.0050u 1.5882072 181.2500u 1.5890365 181.5000u 1.5899060 181.7500u 1.5907986 181.9950u 1.5916955 182.0050u 1.6500000
+ 182.2500u 1.6500000 182.5000u 1.6500000 182.7500u 1.6500000 182.9950u 1.6500000 183.0050u 1.6500000 183.2500u 1.6500000 183.5000u 1.6500000 183.7500u 1.6500000
+ 183.9950u 1.6500000 184.0050u 1.6500000 184.2500u 1.6500000 184.5000u 1.6500000 184.7500u 1.6500000 184.9950u 1.6500000 185.0050u 1.6043663 185.2500u 1.6055199
+ 185.5000u 1.6067141 185.7500u 1.6079250 185.9950u 1.6091274 186.0050u 1.6500000 186.2500u 1.6500000 186.5000u 1.6500000 186.7500u 1.6500000 186.9950u 1.6500000
+ 187.0050u 1.6500000 187.2500u 1.6500000 187.5000u 1.6500000 187.7500u 1.6500000 187.9950u 1.6500000 188.0050u 1.6500000 188.2500u 1.6500000 188.5000u 1.6500000
+ 188.7500u 1.6500000 188.9950u 1.6500000 189.0050u 1.6249923 189.2500u 1.6263574 189.5000u 1.6277594 189.7500u 1.6291700 189.9950u 1.6305601 190.0050u 1.6500000
+ 190.2500u 1.6500000 190.5000u 1.6500000 190.7500u 1.6500000 190.9950u 1.6500000 191.0050u 1.6500000 191.2500u 1.6500000 191.5000u 1.6500000 191.7500u 1.6500000
+ 191.9950u 1.6500000 192.0050u 1.6500000 192.2500u 1.6500000 192.5000u 1.6500000 192.7500u 1.6500000 192.9950u 1.6500000 193.0050u 1.6480662 193.2500u 1.6495091
+ 193.5000u 1.6509817 193.7500u 1.6524539 193.9950u 1.6538958 194.0050u 1.6500000 194.2500u 1.6500000 194.5000u 1.6500000 194.7500u 1.6500000 194.9950u 1.6500000
+ 195.0050u 1.6500000 195.2500u 1.6500000 195.5000u 1.6500000 195.7500u 1.6500000 195.9950u 1.6500000 196.0050u 1.6500000 196.2500u 1.6500000 196.5000u 1.6500000
+ 196.7500u 1.6500000 196.9950u 1.6500000 197.0050u 1.6713294 197.2500u 1.6727089 197.5000u 1.6741080 197.7500u 1.6754977 197.9950u 1.6768501 198.0050u 1.6500000
+ 198.2500u 1.6500000 198.5000u 1.6500000 198.7500u 1.6500000 198.9950u 1.6500000 199.0050u 1.6500000 199.2500u 1.6500000 199.5000u 1.6500000 199.7500u 1.6500000
+ 199.9950u 1.6500000 200.0050u 1.6500000 200.2500u 1.6500000 200.5000u 1.6500000 200.7500u 1.6500000 200.9950u 1.6500000 201.0050u 1.6925047 201.2500u 1.6936858
+ 201.5000u 1.6948743 201.7500u 1.6960456 201.9950u 1.6971761 202.0050u 1.6500000 202.2500u 1.6500000 202.5000u 1.6500000 202.7500u 1.6500000 202.9950u 1.6500000
+ 203.0050u 1.6500000 203.2500u 1.6500000 203.5000u 1.6500000 203.7500u 1.6500000 203.9950u 1.6500000 204.0050u 1.6500000 204.2500u 1.6500000 204.5000u 1.6500000
+ 204.7500u 1.6500000 204.9950u 1.6500000 205.0050u 1.7095194 205.2500u 1.7103864 205.5000u 1.7112481 205.7500u 1.7120862 205.9950u 1.7128842 206.0050u 1.6500000
+ 206.2500u 1.6500000 206.5000u 1.6500000 206.7500u 1.6500000 206.9950u 1.6500000 207.0050u 1.6500000 207.2500u 1.6500000 207.5000u 1.6500000 207.7500u 1.6500000
+ 207.9950u 1.6500000 208.0050u 1.6500000 208.2500u 1.6500000 208.5000u 1.6500000 208.7500u 1.6500000 208.9950u 1.6500000 209.0050u 1.7207079 209.2500u 1.7211760
+ 209.5000u 1.7216265 209.7500u 1.7220494 209.9950u 1.7224368 210.0050u 1.6500000 210.2500u 1.6500000 210.5000u 1.6500000 210.7500u 1.6500000 210.9950u 1.6500000
+ 211.0050u 1.6500000 211.2500u 1.6500000 211.5000u 1.6500000 211.7500u 1.6500000 211.9950u 1.6500000 212.0050u 1.6500000 212.2500u 1.6500000 212.5000u 1.6500000
+ 212.7500u 1.6500000 212.9950u 1.6500000 213.0050u 1.7249751 213.2500u 1.7249984 213.5000u 1.7249936 213.7500u 1.7249598 213.9950u 1.7248988 214.0050u 1.6500000
+ 214.2500u 1.6500000 214.5000u 1.6500000 214.7500u 1.6500000 214.9950u 1.6500000 215.0050u 1.6500000 215.2500u 1.6500000 215.5000u 1.6500000 215.7500u 1.6500000
+ 215.9950u 1.6500000 216.0050u 1.6500000 216.2500u 1.6500000 216.5000u 1.6500000 216.7500u 1.6500000 216.9950u 1.6500000 217.0050u 1.7219031 217.2500u 1.7214794
+ 217.5000u 1.7210198 217.7500u 1.7205327 217.9950u 1.7200291 218.0050u 1.6500000 218.2500u 1.6500000 218.5000u 1.6500000 218.7500u 1.6500000 218.9950u 1.6500000
+ 219.0050u 1.6500000 219.2500u 1.6500000 219.5000u 1.6500000 219.7500u 1.6500000 219.9950u 1.6500000 220.0050u 1.6500000 220.2500u 1.6500000 220.5000u 1.6500000
+ 220.7500u 1.6500000 220.9950u 1.6500000 221.0050u 1.7117928 221.2500u 1.7109635 221.5000u 1.7100940 221.7500u 1.7092014 221.9950u 1.7083045 222.0050u 1.6500000
+ 222.2500u 1.6500000 222.5000u 1.6500000 222.7500u 1.6500000 222.9950u 1.6500000 223.0050u 1.6500000 223.2500u 1.6500000 223.5000u 1.6500000 223.7500u 1.6500000
+ 223.9950u 1.6500000 224.0050u 1.6500000 224.2500u 1.6500000 224.5000u 1.6500000 224.7500u 1.6500000 224.9950u 1.6500000 225.0050u 1.6956337 225.2500u 1.6944801
+ 225.5000u 1.6932859 225.7500u 1.6920750 225.9950u 1.6908726 226.0050u 1.6500000 226.2500u 1.6500000 226.5000u 1.6500000 226.7500u 1.6500000 226.9950u 1.6500000
+ 227.0050u 1.6500000 227.2500u 1.6500000 227.5000u 1.6500000 227.7500u 1.6500000 227.9950u 1.6500000 228.0050u 1.6500000 228.2500u 1.6500000 228.5000u 1.6500000
+ 228.7500u 1.6500000 228.9950u 1.6500000 229.0050u 1.6750077 229.2500u 1.6736426 229.5000u 1.6722406 229.7500u 1.6708300 229.9950u 1.6694399 230.0050u 1.6500000
+ 230.2500u 1.6500000 230.5000u 1.6500000 230.7500u 1.6500000 230.9950u 1.6500000 231.0050u 1.6500000 231.2500u 1.6500000 231.5000u 1.6500000 231.7500u 1.6500000
+ 231.9950u 1.6500000 232.0050u 1.6500000 232.2500u 1.6500000 232.5000u 1.6500000 232.7500u 1.6500000 232.9950u 1.6500000 233.0050u 1.6519338 233.2500u 1.6504909
+ 233.5000u 1.6490183 233.7500u 1.6475461 233.9950u 1.6461042 234.0050u 1.6500000 234.2500u 1.6500000 234.5000u 1.6500000 234.7500u 1.6500000 234.9950u 1.6500000
+ 235.0050u 1.6500000 235.2500u 1.6500000 235.5000u 1.6500000 235.7500u 1.6500000 235.9950u 1.6500000 236.0050u 1.6500000 236.2500u 1.6500000 236.5000u 1.6500000
+ 236.7500u 1.6500000 236.9950u 1.6500000 237.0050u 1.6286706 237.2500u 1.6272911 237.5000u 1.6258920 237.7500u 1.6245023 237.9950u 1.6231499 238.0050u 1.6500000
+ 238.2500u 1.6500000 238.5000u 1.6500000 238.7500u 1.6500000 238.9950u 1.6500000 239.0050u 1.6500000 239.2500u 1.6500000 239.5000u 1.6500000 239.7500u 1.6500000
+ 239.9950u 1.6500000
+ )
