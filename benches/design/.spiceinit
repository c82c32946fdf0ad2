osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
set num_threads=1
