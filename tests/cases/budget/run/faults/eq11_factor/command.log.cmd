cd /var/tmp/signoff-4k2x/main && bash -eo pipefail -c 'PYTHONPATH=src python3 -m nilwatt compare --only hd3_lossy'
