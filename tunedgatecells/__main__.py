from tunedgatecells.cli import main

raise SystemExit(main())
