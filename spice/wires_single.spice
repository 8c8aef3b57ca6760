.param wirefac=1
