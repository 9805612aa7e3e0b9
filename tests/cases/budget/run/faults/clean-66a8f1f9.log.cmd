cd /var/tmp/signoff-9q7m/main && bash -eo pipefail -c 'PYTHONPATH=src python3 -m nilwatt compare --only hd3_lossy'
