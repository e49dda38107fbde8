.param vfs=0.8
