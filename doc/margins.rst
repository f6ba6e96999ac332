.. ---------------------------------------------------------------------------
.. margins.rst   saturation margins, written by tools/margins.py
.. ---------------------------------------------------------------------------

====================
Saturation margins
====================

The tables below give VDS less VDSAT, in mV, of every device of lna_stage,
lna_bias and lna_steer that must stay saturated, at the operating point of
each corner and crossing in both ranges. They were made by ``make margins``
on the schematic. Every entry must be 100 mV or more.

At the corners of the specification:

================ ===== ======= ======= ======= ======= =======
Device           Range      tt ss_cold  ss_hot ff_cold  ff_hot
================ ===== ======= ======= ======= ======= =======
lna_bias MC1     high      711     763     676     744     661
lna_bias MC1     low       711     763     676     744     661
lna_bias MN1     high      599     666     555     642     532
lna_bias MN1     low       599     666     555     642     532
lna_bias MN2     high      155     120     133     164     204
lna_bias MN2     low       155     120     133     164     204
lna_bias MN3     high      915     638     760    1086    1166
lna_bias MN3     low       915     638     760    1086    1166
lna_bias MP1     high      993     811     815    1164    1153
lna_bias MP1     low       993     811     815    1164    1152
lna_bias MP2     high      423     635     358     474     197
lna_bias MP2     low       423     635     357     473     197
lna_bias MP3     high      854     674     652    1074    1002
lna_bias MP3     low       854     674     652    1074    1002
lna_bias MP4     high      466     397     198     711     474
lna_bias MP4     low       465     396     198     711     473
lna_bias MP5     high      466     396     198     711     474
lna_bias MP5     low       465     396     198     711     474
lna_bias MR1     high      227     159     247     246     290
lna_bias MR1     low       227     159     247     246     290
lna_bias MR2     high      369     530     296     392     182
lna_bias MR2     low       369     530     296     392     182
lna_stage M1     high      226     147     221     273     326
lna_stage M1     low       313     217     324     335     434
lna_stage MD1    low      1290    1248    1041    1508    1285
lna_stage MD2    low      1290    1248    1041    1508    1285
lna_stage MD3    low      1290    1248    1041    1508    1285
lna_stage MD4    low      1290    1248    1041    1508    1285
lna_stage MD5    low      1290    1248    1041    1508    1285
lna_stage MD6    low      1290    1248    1041    1508    1285
lna_stage MD7    low      1290    1248    1041    1508    1285
lna_stage MD8    low      1290    1248    1041    1508    1285
lna_stage MD9    low      1290    1248    1041    1508    1285
lna_stage MD10   low      1290    1248    1041    1508    1285
lna_stage MD11   low      1290    1248    1041    1508    1285
lna_stage MD12   low      1290    1248    1041    1508    1285
lna_stage MD13   low      1290    1248    1041    1508    1285
lna_stage MD14   low      1290    1248    1041    1508    1285
lna_stage MD15   low      1290    1248    1041    1508    1285
lna_stage MD16   low      1290    1248    1041    1508    1285
lna_stage ML1    high     1295    1254    1044    1510    1280
lna_stage ML1    low      1280    1240    1030    1496    1269
lna_stage ML2    high     1295    1254    1044    1510    1280
lna_stage ML2    low      1280    1240    1030    1496    1269
lna_stage ML3    high     1295    1254    1044    1510    1280
lna_stage ML3    low      1280    1240    1030    1496    1269
lna_stage ML4    high     1295    1254    1044    1510    1280
lna_stage ML4    low      1280    1240    1030    1496    1269
lna_stage ML5    high     1295    1254    1044    1510    1280
lna_stage ML5    low      1280    1240    1030    1496    1269
lna_stage ML6    high     1295    1254    1044    1510    1280
lna_stage ML6    low      1280    1240    1030    1496    1269
lna_steer MS1    high      711     763     676     744     661
lna_steer MS1    low       711     763     676     744     661
lna_steer MS2    high      711     763     676     744     661
lna_steer MS2    low       711     763     676     744     661
================ ===== ======= ======= ======= ======= =======

At the crossings:

================ ===== ============= ============= ============= ============= ============= ============= ============= =============
Device           Range    ff_hot_low  ss_cold_high       sf_cold        sf_hot       fs_cold        fs_hot ss_cold_rclow ff_hot_rchigh
================ ===== ============= ============= ============= ============= ============= ============= ============= =============
lna_bias MC1     high            641           781           717           631           784           699           775           646
lna_bias MC1     low             641           781           717           631           784           699           775           646
lna_bias MN1     high            522           676           623           512           683           573           674           523
lna_bias MN1     low             522           676           623           512           683           573           674           523
lna_bias MN2     high            180           140           141           156           131           151           123           200
lna_bias MN2     low             180           140           141           156           131           151           123           200
lna_bias MN3     high            876           946           555           672           831           935           606          1212
lna_bias MN3     low             876           946           555           672           831           936           606          1212
lna_bias MP1     high            840          1139           852           852           770           762           783          1195
lna_bias MP1     low             840          1139           851           852           770           762           783          1196
lna_bias MP2     high            185           646           695           418           407           130           645           185
lna_bias MP2     low             185           646           695           418           407           130           645           185
lna_bias MP3     high            699           995           740           711           638           595           640          1056
lna_bias MP3     low             699           995           740           711           638           595           640          1056
lna_bias MP4     high            222           677           439           232           338           116           347           550
lna_bias MP4     low             222           677           439           232           338           117           346           550
lna_bias MP5     high            222           677           439           232           338           117           346           550
lna_bias MP5     low             222           677           439           232           338           117           346           550
lna_bias MR1     high            271           179           184           267           189           270           162           291
lna_bias MR1     low             271           179           184           267           189           270           162           291
lna_bias MR2     high            213           510           440           210           523           293           528           189
lna_bias MR2     low             213           510           440           210           523           293           528           189
lna_stage M1     high            290           171           188           260           182           249           144           329
lna_stage M1     low             387           252           256           364           253           359           223           425
lna_stage MD1    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD2    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD3    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD4    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD5    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD6    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD7    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD8    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD9    low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD10   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD11   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD12   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD13   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD14   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD15   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage MD16   low             999          1552          1218          1009          1217          1003          1221          1324
lna_stage ML1    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML1    low             988          1541          1210           998          1208           990          1211          1312
lna_stage ML2    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML2    low             988          1541          1210           998          1208           990          1211          1312
lna_stage ML3    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML3    low             988          1541          1210           998          1208           990          1211          1312
lna_stage ML4    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML4    low             988          1541          1210           998          1208           990          1211          1312
lna_stage ML5    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML5    low             988          1541          1210           998          1208           990          1211          1312
lna_stage ML6    high           1009          1549          1227          1014          1222          1002          1220          1335
lna_stage ML6    low             988          1541          1210           998          1208           990          1211          1312
lna_steer MS1    high            641           781           717           631           784           699           775           646
lna_steer MS1    low             641           781           717           631           784           699           775           646
lna_steer MS2    high            641           781           717           631           784           699           775           646
lna_steer MS2    low             641           781           717           631           784           699           775           646
================ ===== ============= ============= ============= ============= ============= ============= ============= =============

No entry is under 100 mV.

The devices below are meant to leave saturation, and are not counted:

* lna_steer MI1N, lna_steer MI1P, lna_steer MI2N, lna_steer MI2P: GSEL buffer, a logic gate
* lna_stage MD1, lna_stage MD2, lna_stage MD3, lna_stage MD4, lna_stage MD5, lna_stage MD6, lna_stage MD7, lna_stage MD8, lna_stage MD9, lna_stage MD10, lna_stage MD11, lna_stage MD12, lna_stage MD13, lna_stage MD14, lna_stage MD15, lna_stage MD16: off in high gain
* lna_steer MSWN, lna_steer MSWP: range switch, in triode when on
* lna_bias MSTART: start-up device, off once the bias runs
* lna_bias MSU1: start-up pull-up, idle once the bias runs
* lna_bias MSU2: start-up sense, in triode once the bias runs
