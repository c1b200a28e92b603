cd /project && bash -e -o pipefail -c 'PYTHONPATH=python python3 -m zamtic.model'
