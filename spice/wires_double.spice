.param wirefac=2
