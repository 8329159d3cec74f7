* Corner header of the deck tests
.temp 27
