title only bench of the deck tests
