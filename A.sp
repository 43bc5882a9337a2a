.option gminsteps=200 srcsteps=200
