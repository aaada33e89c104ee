* wattsense input-referred offset: both taps on vcore, sample divided by 4

.include benches/offset.inc
.end
