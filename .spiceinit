set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
