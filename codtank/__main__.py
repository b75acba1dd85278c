from codtank.cli import main

raise SystemExit(main())
